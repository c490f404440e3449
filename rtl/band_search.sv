// Band search by counting feedback edges

module band_search #(
    parameter int WIDTH  = 9,
    parameter int SETTLE = 16,   // reference cycles after each band change
    parameter int WINDOW = 64,   // reference cycles counted, and the count aimed at
    parameter int ACCEPT = 7,    // accepted distance from WINDOW
    parameter int FALL   = 2     // least fall of the count when the band falls
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] fb_count,
    output logic [2:0]       band,
    output logic             busy,
    output logic             done,
    output logic             fail
);

    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING, DECIDING} phase_t;

    phase_t           phase;
    logic [6:0]       timer;
    logic [1:0]       step;
    logic [2:0]       result;
    logic [WIDTH-1:0] first;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] elapsed;
    logic [WIDTH-1:0] counts [8];
    logic [7:0]       counted;
    logic [2:0]       last_band;
    logic [WIDTH-1:0] last_count;
    logic             has_last;

    // Decision on the window just counted
    logic [2:0]       kept;
    logic             fell_short;
    logic             rose_short;
    logic [2:0]       fourth;
    logic             need_fourth;

    assign elapsed = fb_count - first;

    always_comb begin
        kept = result;
        if (step != 2'd3 && count <= WIDTH'(WINDOW))
            kept = band;

        // The count must fall with the band, by more than the windows' quantisation
        fell_short = has_last && band < last_band && !(count + WIDTH'(FALL) <= last_count);
        rose_short = has_last && band > last_band && !(last_count + WIDTH'(FALL) <= count);

        // The fourth window takes whichever of kept and kept + 1 has no count yet
        need_fourth = 1'b1;
        if (kept != 3'd7 && !counted[kept + 3'd1] && band != kept + 3'd1)
            fourth = kept + 3'd1;
        else if (!counted[kept] && band != kept)
            fourth = kept;
        else if (kept != 3'd7)
            fourth = kept + 3'd1;
        else begin
            fourth = kept;
            need_fourth = 1'b0;
        end
    end

    // Choice between the kept band and the next band up
    function automatic logic [WIDTH-1:0] distance(input logic [WIDTH-1:0] value);
        return value >= WIDTH'(WINDOW) ? value - WIDTH'(WINDOW) : WIDTH'(WINDOW) - value;
    endfunction

    logic [WIDTH-1:0] count_low;
    logic [WIDTH-1:0] count_high;
    logic             low_valid;
    logic             high_valid;
    logic [2:0]       chosen;
    logic             chosen_valid;
    logic [WIDTH-1:0] chosen_count;

    always_comb begin
        count_low  = counts[result];
        count_high = result != 3'd7 ? counts[result + 3'd1] : '0;
        low_valid  = counted[result];
        high_valid = result != 3'd7 && counted[result + 3'd1];
        if (low_valid && (!high_valid || distance(count_low) <= distance(count_high))) begin
            chosen = result;
            chosen_count = count_low;
        end else begin
            chosen = result + 3'd1;
            chosen_count = count_high;
        end
        chosen_valid = (low_valid || high_valid) && distance(chosen_count) <= WIDTH'(ACCEPT);
    end

    // Three binary steps, then the fourth window, then the choice
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            timer      <= '0;
            step       <= '0;
            result     <= '0;
            band       <= '0;
            first      <= '0;
            count      <= '0;
            counted    <= '0;
            last_band  <= '0;
            last_count <= '0;
            has_last   <= 1'b0;
            done       <= 1'b0;
            fail       <= 1'b0;
            for (int i = 0; i < 8; i++) counts[i] <= '0;
        end else begin
            case (phase)
                IDLE: if (start) begin
                    phase    <= SETTLING;
                    timer    <= '0;
                    step     <= '0;
                    result   <= '0;
                    band     <= 3'b100;
                    counted  <= '0;
                    has_last <= 1'b0;
                    done     <= 1'b0;
                    fail     <= 1'b0;
                end

                SETTLING: begin
                    timer <= timer + 1'b1;
                    if (timer == 7'(SETTLE - 1)) begin
                        phase <= COUNTING;
                        timer <= '0;
                        first <= fb_count;
                    end
                end

                COUNTING: begin
                    timer <= timer + 1'b1;
                    if (timer == 7'(WINDOW - 1)) begin
                        phase <= DECIDING;
                        count <= elapsed;
                    end
                end

                DECIDING: begin
                    counts[band]  <= count;
                    counted[band] <= 1'b1;
                    last_band     <= band;
                    last_count    <= count;
                    has_last      <= 1'b1;
                    result        <= kept;
                    timer         <= '0;

                    if (count == '0 || fell_short || rose_short) begin
                        phase <= IDLE;
                        fail  <= 1'b1;
                    end else if (step < 2'd2) begin
                        phase <= SETTLING;
                        step  <= step + 1'b1;
                        band  <= kept | (3'b010 >> step);
                    end else if (step == 2'd2 && need_fourth) begin
                        phase <= SETTLING;
                        step  <= 2'd3;
                        band  <= fourth;
                    end else begin
                        phase <= IDLE;
                        step  <= 2'd3;
                        band  <= kept;
                    end
                end

                default: phase <= IDLE;
            endcase

            // Choose once the last window is stored
            if (phase == IDLE && step == 2'd3 && !done && !fail && has_last) begin
                if (chosen_valid) begin
                    band <= chosen;
                    done <= 1'b1;
                end else begin
                    fail <= 1'b1;
                end
            end
        end
    end

    assign busy = phase != IDLE || (step == 2'd3 && !done && !fail && has_last);

endmodule
