// Saturating conversion counter: cycles from release to the stop.
module hoist_counter #(
    parameter int WIDTH = 20
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             clear,
    input  logic             run,
    output logic [WIDTH-1:0] count,
    output logic             full
);

    assign full = &count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
        end else if (clear) begin
            count <= '0;
        end else if (run && !full) begin
            count <= count + 1'b1;
        end
    end

endmodule
