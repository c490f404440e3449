// Start-up sequencer

module sequencer #(
    parameter int WAIT = 256   // reference cycles for the bias and the pumps' common mode
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       restart,
    input  logic       band_force,
    input  logic [2:0] band_set,
    input  logic       auto_recal,
    input  logic [2:0] search_band,
    input  logic       search_busy,
    input  logic       search_done,
    input  logic       locked,
    input  logic       lost,
    input  logic       timeout,
    output logic       search_start,
    output logic       lock_run,
    output logic       duty_run,
    output logic       enable,
    output logic       preset,
    output logic       bias_preset,
    output logic [2:0] band,
    output logic [2:0] state,
    output logic       fail
);

    typedef enum logic [2:0] {
        OFF       = 3'd0,
        WAITING   = 3'd1,
        SEARCHING = 3'd2,
        ACQUIRING = 3'd3,
        LOCKED    = 3'd4,
        FAILED    = 3'd5
    } state_t;

    state_t     current;
    logic [8:0] timer;
    logic [2:0] kept;
    logic       started;

    assign state = current;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            current      <= OFF;
            timer        <= '0;
            kept         <= '0;
            started      <= 1'b0;
            search_start <= 1'b0;
            fail         <= 1'b0;
        end else begin
            search_start <= 1'b0;

            if (!run) begin
                current <= OFF;
                fail    <= 1'b0;
            end else if (restart) begin
                current <= WAITING;
                timer   <= '0;
                fail    <= 1'b0;
            end else begin
                case (current)
                    OFF: begin
                        current <= WAITING;
                        timer   <= '0;
                    end

                    // Preset closed and detector off while the bias and common mode settle
                    WAITING: begin
                        timer <= timer + 1'b1;
                        if (timer == 9'(WAIT - 1)) begin
                            if (band_force) begin
                                kept    <= band_set;
                                current <= ACQUIRING;
                            end else begin
                                current      <= SEARCHING;
                                search_start <= 1'b1;
                                started      <= 1'b0;
                            end
                        end
                    end

                    SEARCHING: begin
                        if (search_busy) started <= 1'b1;
                        if (started && !search_busy) begin
                            if (search_done) begin
                                kept    <= search_band;
                                current <= ACQUIRING;
                            end else begin
                                // The search ended without a band
                                current <= FAILED;
                                fail    <= 1'b1;
                            end
                        end
                    end

                    ACQUIRING: begin
                        if (locked) current <= LOCKED;
                        else if (timeout) begin
                            current <= FAILED;
                            fail    <= 1'b1;
                        end
                    end

                    // A lost lock searches again or waits for the loop to pull back
                    LOCKED: if (lost) begin
                        if (auto_recal) begin
                            current <= WAITING;
                            timer   <= '0;
                        end else begin
                            current <= ACQUIRING;
                        end
                    end

                    FAILED: ;

                    default: current <= OFF;
                endcase
            end
        end
    end

    // Outputs from the state
    always_comb begin
        enable   = current == ACQUIRING || current == LOCKED;
        preset   = !enable;
        // The bias generator's line filters stay bypassed until the lock
        // detector has claimed lock, so that acquisition and every band
        // change see the lines settle within nanoseconds
        bias_preset = current != LOCKED;
        lock_run = enable;
        duty_run = current == LOCKED;
        band     = current == SEARCHING ? search_band : kept;
    end

endmodule
