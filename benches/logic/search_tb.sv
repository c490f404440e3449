// The logic's band search on measured ring frequencies
//
// +n=N and +f0=HZ .. +f7=HZ, the ring at zero control in each band that has
// been measured. The run prints "need B" when the search asks for a band
// without a frequency, else "kept B" or "search_fail", with each window's
// count.

`timescale 1ps/1fs

module search_tb;

    logic       ref_clk;
    logic       rst_n;
    logic       fb;
    logic [2:0] addr;
    logic [7:0] wdata;
    logic       write;
    logic [7:0] rdata;
    logic       enable;
    logic       preset;
    logic       bias_preset;
    logic [2:0] band;
    logic [2:0] nsel;
    logic       swap;
    logic       sample;
    logic [6:0] code;
    real        ring_hz [8];
    int         n;

    quasip_ctrl dut (
        .ref_clk, .rst_n, .fb, .addr, .wdata, .write, .rdata,
        .enable, .preset, .bias_preset, .band, .nsel, .result(1'b0), .swap, .sample, .code
    );

    always #2000 ref_clk = !ref_clk;

    // Divided ring clock of the band in use
    initial begin
        fb = 1'b0;
        forever begin
            if (ring_hz[band] > 0.0) #(0.5e12 * n / ring_hz[band]) fb = !fb;
            else #1000;
        end
    end

    // Stop where the search needs a band not yet measured
    always @(band) begin
        #1;
        if (dut.state == 3'd2 && ring_hz[band] <= 0.0) begin
            $display("need %0d", band);
            $finish;
        end
    end

    always @(posedge ref_clk)
        if (dut.search.phase == 2'd3)
            $display("window band %0d count %0d", dut.search.band, dut.search.count);

    initial begin
        string key;
        real value;
        ref_clk = 1'b0;
        addr = '0;
        wdata = '0;
        write = 1'b0;
        if (!$value$plusargs("n=%d", n)) $fatal(1, "no +n");
        for (int b = 0; b < 8; b++) begin
            key = $sformatf("f%0d=%%f", b);
            ring_hz[b] = $value$plusargs(key, value) ? value : 0.0;
        end

        // Reset, then start at N
        rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        rst_n = 1'b1;
        @(negedge ref_clk);
        addr = 3'd0;
        wdata = {3'b000, 3'(n / 2 - 5), 2'b01};
        write = 1'b1;
        @(negedge ref_clk);
        write = 1'b0;

        // Wait for the search to end
        wait (dut.state == 3'd3 || dut.state == 3'd5);
        if (dut.state == 3'd3) $display("kept %0d", band);
        else $display("search_fail");
        $finish;
    end

    initial begin
        #(20_000_000);
        $display("timeout");
        $finish;
    end

endmodule
