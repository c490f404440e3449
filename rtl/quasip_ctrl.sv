// Quasip control logic

module quasip_ctrl #(
    parameter int WIDTH = 9,
    parameter int WAIT  = 256
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb,

    // Register bus
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       write,
    output logic [7:0] rdata,

    // To the analog blocks
    output logic       enable,
    output logic       preset,
    output logic       bias_preset,
    output logic [2:0] band,
    output logic [2:0] nsel,

    // Duty-cycle sensor
    input  logic       result,
    output logic       swap,
    output logic       sample,
    output logic [6:0] code
);

    localparam logic [2:0] CTRL        = 3'd0;
    localparam logic [2:0] BAND        = 3'd1;
    localparam logic [2:0] STATUS      = 3'd2;
    localparam logic [2:0] DUTY        = 3'd3;
    localparam logic [2:0] DUTY_OFFSET = 3'd4;

    logic             run;
    logic             restart;
    logic             band_force;
    logic             auto_recal;
    logic [2:0]       band_set;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] fb_count;
    logic             search_start;
    logic [2:0]       search_band;
    logic             search_busy;
    logic             search_done;
    logic             search_fail;
    logic             lock_run;
    logic             locked;
    logic             lost;
    logic             timeout;
    logic [2:0]       state;
    logic             fail;
    logic             duty_run;
    logic [7:0]       duty;
    logic [7:0]       duty_offset;
    logic             duty_ready;

    // Registers
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            run        <= 1'b0;
            restart    <= 1'b0;
            nsel       <= '0;
            band_force <= 1'b0;
            auto_recal <= 1'b0;
            band_set   <= '0;
        end else begin
            restart <= 1'b0;
            if (write && addr == CTRL) begin
                run        <= wdata[0];
                restart    <= wdata[1];
                nsel       <= wdata[4:2];
                band_force <= wdata[5];
                auto_recal <= wdata[6];
            end
            if (write && addr == BAND)
                band_set <= wdata[2:0];
        end
    end

    always_comb begin
        case (addr)
            CTRL:        rdata = {1'b0, auto_recal, band_force, nsel, 1'b0, run};
            BAND:        rdata = {2'b0, band, band_set};
            STATUS:      rdata = {1'b0, duty_ready, state, fail, state == 3'd2, state == 3'd4};
            DUTY:        rdata = duty;
            DUTY_OFFSET: rdata = duty_offset;
            default:     rdata = '0;
        endcase
    end

    // Feedback count into the reference domain
    fb_counter #(.WIDTH(WIDTH)) counter (.fb, .rst_n, .gray);
    gray_sync #(.WIDTH(WIDTH)) sync (.clk(ref_clk), .rst_n, .gray, .count(fb_count));

    band_search #(.WIDTH(WIDTH)) search (
        .clk(ref_clk), .rst_n, .start(search_start), .fb_count,
        .band(search_band), .busy(search_busy), .done(search_done), .fail(search_fail)
    );

    lock_detect #(.WIDTH(WIDTH)) detector (
        .clk(ref_clk), .rst_n, .run(lock_run), .fb_count, .locked, .lost, .timeout
    );

    sequencer #(.WAIT(WAIT)) control (
        .clk(ref_clk), .rst_n, .run, .restart, .band_force, .band_set, .auto_recal,
        .search_band, .search_busy, .search_done, .locked, .lost, .timeout,
        .search_start, .lock_run, .duty_run, .enable, .preset, .bias_preset, .band, .state, .fail
    );

    // Duty-cycle reading in every lock
    duty_sar reader (
        .clk(ref_clk), .rst_n, .run(duty_run), .result, .swap, .sample, .code,
        .duty, .offset(duty_offset), .ready(duty_ready)
    );

endmodule
