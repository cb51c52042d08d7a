// Control logic of the Nasrel PLL, clocked by the reference.
// The band search's limits (FINE_RANGE, LOW_END_RANGE, HIGH_END_RANGE) are set
// in the sequencer alone.
module nasrel_logic (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        div,

  // REGISTER PORT
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,

  // ANALOG PINS
  output logic        enable,
  output logic        settle,
  output logic        preset,
  output logic [2:0]  band,
  output logic [2:0]  nsel,
  output logic [3:0]  icode,
  output logic [3:0]  pcode
);

  localparam int WIDTH = 5;

  // RESET SYNCHRONISER

  logic [1:0] reset_pipe;
  logic       clk_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      reset_pipe <= '0;
    else
      reset_pipe <= {reset_pipe[0], 1'b1};

  assign clk_rst_n = reset_pipe[1];

  // BLOCKS

  logic             run, auto_search, restart, relock, open_loop;
  logic [2:0]       manual_band;
  logic [63:0]      pump_codes;
  logic [WIDTH-1:0] div_edges;
  logic             track, locked, loss, search_fail, loss_seen;
  logic [3:0]       state;
  logic [8:0]       last_count;
  logic [1:0]       attempts, losses;

  registers registers (
    .clk         (ref_clk),
    .rst_n       (clk_rst_n),
    .addr        (reg_addr),
    .wdata       (reg_wdata),
    .write       (reg_write),
    .rdata       (reg_rdata),
    .run         (run),
    .auto_search (auto_search),
    .restart     (restart),
    .relock      (relock),
    .open_loop   (open_loop),
    .nsel        (nsel),
    .manual_band (manual_band),
    .pump_codes  (pump_codes),
    .locked      (locked),
    .loss_seen   (loss_seen),
    .search_fail (search_fail),
    .band        (band),
    .state       (state),
    .last_count  (last_count),
    .attempts    (attempts),
    .losses      (losses)
  );

  divider_count #(.WIDTH(WIDTH)) divider_count (
    .div       (div),
    .rst_n     (rst_n),
    .clk       (ref_clk),
    .clk_rst_n (clk_rst_n),
    .edges     (div_edges)
  );

  lock_detector #(.WIDTH(WIDTH)) lock_detector (
    .clk       (ref_clk),
    .rst_n     (clk_rst_n),
    .run       (track),
    .div_edges (div_edges),
    .locked    (locked),
    .loss      (loss)
  );

  sequencer #(
    .WIDTH (WIDTH)
  ) sequencer (
    .clk         (ref_clk),
    .rst_n       (clk_rst_n),
    .run         (run),
    .auto_search (auto_search),
    .relock      (relock),
    .open_loop   (open_loop),
    .restart     (restart),
    .manual_band (manual_band),
    .div_edges   (div_edges),
    .locked      (locked),
    .loss        (loss),
    .enable      (enable),
    .settle      (settle),
    .preset      (preset),
    .band        (band),
    .track       (track),
    .search_fail (search_fail),
    .loss_seen   (loss_seen),
    .state       (state),
    .last_count  (last_count),
    .attempts    (attempts),
    .losses      (losses)
  );

  // PUMP CODES OF THE BAND IN USE

  always_ff @(posedge ref_clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      icode <= '0;
      pcode <= '0;
    end else begin
      icode <= pump_codes[8 * band +: 4];
      pcode <= pump_codes[8 * band + 4 +: 4];
    end

endmodule
