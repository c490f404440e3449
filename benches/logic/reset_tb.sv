// Reset test: every output known after reset
//
// Prints "unknown NAME VALUE" for each output found with an x or z bit, and
// "reset_unknowns N" at the end.

`timescale 1ps/1fs

module reset_tb;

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
    int         unknowns;

    quasip_ctrl dut (
        .ref_clk, .rst_n, .fb, .addr, .wdata, .write, .rdata,
        .enable, .preset, .bias_preset, .band, .nsel, .result(1'b0), .swap, .sample, .code
    );

    always #2000 ref_clk = !ref_clk;

    // Count the unknown bits of every output
    task automatic sample_outputs(input string when);
        logic [31:0] outputs;
        outputs = {enable, preset, bias_preset, band, nsel, swap, sample, code};
        if ((^outputs) === 1'bx) begin
            $display("unknown %s outputs %b", when, outputs);
            for (int i = 0; i < 19; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknowns++;
        end
        for (int where = 0; where < 8; where++) begin
            addr = 3'(where);
            #1;
            if ((^rdata) === 1'bx) begin
                $display("unknown %s rdata at address %0d %b", when, where, rdata);
                for (int i = 0; i < 8; i++) if (rdata[i] !== 1'b0 && rdata[i] !== 1'b1) unknowns++;
            end
        end
    endtask

    initial begin
        unknowns = 0;
        ref_clk = 1'b0;
        addr = '0;
        wdata = '0;
        write = 1'b0;

        // The feedback clock does not run: the ring has not started
        fb = 1'b0;
        rst_n = 1'b0;
        #1000;
        sample_outputs("in reset, before any clock");
        repeat (3) @(posedge ref_clk);
        sample_outputs("in reset");

        // Release between clock edges, then clock with the bus idle
        @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);
        @(negedge ref_clk);
        sample_outputs("after reset");
        repeat (300) @(posedge ref_clk);
        @(negedge ref_clk);
        sample_outputs("300 cycles after reset");

        $display("reset_unknowns %0d", unknowns);
        $finish;
    end

endmodule
