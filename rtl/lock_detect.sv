// Lock and loss of lock from the running edge difference

module lock_detect #(
    parameter int WIDTH   = 9,
    parameter int HOLD    = 1024,  // reference cycles within one of the anchor
    parameter int TIMEOUT = 8192   // reference cycles allowed to reach lock
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             run,
    input  logic [WIDTH-1:0] fb_count,
    output logic             locked,
    output logic             lost,
    output logic             timeout
);

    logic [WIDTH-1:0] ref_count;
    logic [WIDTH-1:0] anchor;
    logic [WIDTH-1:0] difference;
    logic [WIDTH-1:0] move;
    logic [10:0]      held;
    logic [13:0]      waited;
    logic             running;
    logic             near;

    // Feedback edges less reference cycles; in lock it stays put
    assign difference = fb_count - ref_count;
    assign move       = difference - anchor;
    assign near       = move == '0 || move == WIDTH'(1) || move == {WIDTH{1'b1}};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_count <= '0;
            anchor    <= '0;
            held      <= '0;
            waited    <= '0;
            running   <= 1'b0;
            locked    <= 1'b0;
            lost      <= 1'b0;
            timeout   <= 1'b0;
        end else begin
            ref_count <= ref_count + 1'b1;
            running   <= run;
            lost      <= 1'b0;

            if (!run) begin
                held    <= '0;
                waited  <= '0;
                locked  <= 1'b0;
                timeout <= 1'b0;
                anchor  <= difference;
            end else if (!running || !near) begin
                // Take a new anchor; a move of two drops a held lock
                anchor <= difference;
                held   <= '0;
                if (locked) begin
                    locked <= 1'b0;
                    lost   <= 1'b1;
                    waited <= '0;
                end
            end else if (!locked) begin
                held <= held + 1'b1;
                if (held == 11'(HOLD - 1))
                    locked <= 1'b1;
            end

            // Give up on a lock that takes too long
            if (run && !locked && !timeout) begin
                waited <= waited + 1'b1;
                if (waited == 14'(TIMEOUT - 1))
                    timeout <= 1'b1;
            end
        end
    end

endmodule
