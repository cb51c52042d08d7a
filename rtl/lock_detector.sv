// Lock detector on the running difference of reference and divider edges.
module lock_detector #(
  parameter int WIDTH       = 5,
  parameter int LOCK_CYCLES = 256
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             run,
  input  logic [WIDTH-1:0] div_edges,
  output logic             locked,
  output logic             loss        // one cycle at loss of lock
);

  logic signed [7:0] difference, next;
  logic [$clog2(LOCK_CYCLES)-1:0] window;

  // The difference stays within +-2 between cycles, so eight bits hold any step.
  assign next = difference + 8'sd1 - $signed({3'b000, div_edges});

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      difference <= '0;
      window     <= '0;
      locked     <= 1'b0;
      loss       <= 1'b0;
    end else begin
      loss <= 1'b0;

      if (!run) begin
        difference <= '0;
        window     <= '0;
        locked     <= 1'b0;

      // ACQUISITION
      end else if (!locked) begin
        if (next > 8'sd1 || next < -8'sd1) begin
          difference <= '0;
          window     <= '0;
        end else begin
          difference <= next;
          if (window == LOCK_CYCLES - 1)
            locked <= 1'b1;
          else
            window <= window + 1'b1;
        end

      // LOCKED
      // In lock the synchroniser leaves the difference on two neighbouring values, inside +-1 after acquisition, so
      // +-2 is already a lost or gained edge. Three dropped reference edges from +1 end at -2, which a test beyond
      // +-2 would miss.
      end else if (next > 8'sd1 || next < -8'sd1) begin
        loss       <= 1'b1;
        locked     <= 1'b0;
        difference <= '0;
        window     <= '0;
      end else begin
        difference <= next;
      end
    end

endmodule
