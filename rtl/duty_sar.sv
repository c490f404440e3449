// Duty-cycle SAR

module duty_sar #(
    parameter int SETTLE = 64,  // reference cycles from a code or swap change to the sample pulse
    parameter int DECIDE = 3    // reference cycles from the end of the pulse to the read of result
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       result,
    output logic       swap,
    output logic       sample,
    output logic [6:0] code,
    output logic [7:0] duty,
    output logic [7:0] offset,
    output logic       ready
);

    localparam int TIMER_WIDTH = $clog2(SETTLE > DECIDE ? SETTLE : DECIDE) + 1;

    typedef enum logic [1:0] {IDLE, SETTLING, SAMPLING, DECIDING} phase_t;

    phase_t                 phase;
    logic [TIMER_WIDTH-1:0] timer;
    logic [6:0]             trial;
    logic [6:0]             high;
    logic                   finished;
    logic [6:0]             decided;

    (* async_reg = "true" *) logic result_meta;
    (* async_reg = "true" *) logic result_sync;

    // Two flops on result; the comparator's own decision time is not bounded
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            result_meta <= 1'b0;
            result_sync <= 1'b0;
        end else begin
            result_meta <= result;
            result_sync <= result_meta;
        end
    end

    // Keep the trial bit while the duty cycle lies above the DAC
    assign decided = result_sync ? code : code & ~trial;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase    <= IDLE;
            timer    <= '0;
            trial    <= '0;
            high     <= '0;
            finished <= 1'b0;
            swap     <= 1'b0;
            sample   <= 1'b0;
            code     <= '0;
            duty     <= '0;
            offset   <= '0;
            ready    <= 1'b0;
        end else if (!run) begin
            // Drop a reading left unfinished when lock is lost
            phase    <= IDLE;
            finished <= 1'b0;
            swap     <= 1'b0;
            sample   <= 1'b0;
            code     <= '0;
            ready    <= 1'b0;
        end else begin
            case (phase)
                IDLE: if (!finished) begin
                    phase <= SETTLING;
                    timer <= '0;
                    swap  <= 1'b1;
                    trial <= 7'b1000000;
                    code  <= 7'b1000000;
                end

                SETTLING: begin
                    timer <= timer + 1'b1;
                    if (timer == TIMER_WIDTH'(SETTLE - 1)) begin
                        phase  <= SAMPLING;
                        sample <= 1'b1;
                    end
                end

                SAMPLING: begin
                    phase  <= DECIDING;
                    timer  <= '0;
                    sample <= 1'b0;
                end

                DECIDING: begin
                    timer <= timer + 1'b1;
                    if (timer == TIMER_WIDTH'(DECIDE - 1)) begin
                        timer <= '0;
                        if (!trial[0]) begin
                            // Next bit down
                            phase <= SETTLING;
                            trial <= trial >> 1;
                            code  <= decided | (trial >> 1);
                        end else if (swap) begin
                            // Swap-high reading done; start the swap-low one
                            phase <= SETTLING;
                            high  <= decided;
                            swap  <= 1'b0;
                            trial <= 7'b1000000;
                            code  <= 7'b1000000;
                        end else begin
                            // Both readings done
                            phase    <= IDLE;
                            finished <= 1'b1;
                            code     <= '0;
                            duty     <= 8'(high) + 8'(decided);
                            offset   <= 8'(high) - 8'(decided);
                            ready    <= 1'b1;
                        end
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
