// Gray count into the reference domain

module gray_sync #(
    parameter int WIDTH = 9
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] count
);

    (* async_reg = "true" *) logic [WIDTH-1:0] stage1;
    (* async_reg = "true" *) logic [WIDTH-1:0] stage2;
    logic [WIDTH-1:0] binary;

    // Two flops on each bit; a bit caught mid-change reads old or new
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage1 <= '0;
            stage2 <= '0;
        end else begin
            stage1 <= gray;
            stage2 <= stage1;
        end
    end

    // Convert to binary: each bit is the parity of the Gray bits above it
    for (genvar i = 0; i < WIDTH; i++) begin : to_binary
        assign binary[i] = ^stage2[WIDTH-1:i];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) count <= '0;
        else        count <= binary;
    end

endmodule
