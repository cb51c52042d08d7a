// Divider edge counter, kept in Gray code and carried into the reference domain.
module divider_count #(
  parameter int WIDTH = 5
) (
  input  logic             div,
  input  logic             rst_n,        // raw, asynchronous
  input  logic             clk,
  input  logic             clk_rst_n,    // synchronised to clk
  output logic [WIDTH-1:0] edges         // divider edges seen in the last reference cycle
);

  // DIVIDER DOMAIN

  // The count is released by two divider edges after reset, because the ring
  // may start or stop at any time relative to rst_n.
  logic [1:0] div_reset;

  always_ff @(posedge div or negedge rst_n)
    if (!rst_n)
      div_reset <= '0;
    else
      div_reset <= {div_reset[0], 1'b1};

  logic [WIDTH-1:0] binary, binary_next, gray;

  assign binary_next = binary + 1'b1;

  always_ff @(posedge div or negedge rst_n)
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else if (div_reset[1]) begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

  // REFERENCE DOMAIN

  // Only one Gray bit moves per divider edge, so a sample taken during a change
  // reads either neighbour even when several edges fall in one reference cycle.
  logic [WIDTH-1:0] gray_meta, gray_sync, sync_binary, previous;

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end

  always_comb
    for (int i = 0; i < WIDTH; i++)
      sync_binary[i] = ^(gray_sync >> i);

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      previous <= '0;
      edges    <= '0;
    end else begin
      previous <= sync_binary;
      edges    <= sync_binary - previous;
    end

endmodule
