// Register block of the logic, written and read on the reference clock.
module registers #(
  // reset pump codes, {pcode, icode} of band 7 down to band 0
  parameter logic [63:0] PUMP_RESET = {8'hf2, 8'hf2, 8'hb1, 8'h81, 8'h62, 8'h51, 8'h41, 8'h31}
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        write,
  output logic [15:0] rdata,

  // CONTROL FIELDS
  output logic        run,
  output logic        auto_search,
  output logic        restart,          // one cycle
  output logic        relock,
  output logic        open_loop,
  output logic [2:0]  nsel,
  output logic [2:0]  manual_band,
  output logic [63:0] pump_codes,

  // STATUS FIELDS
  input  logic        locked,
  input  logic        loss_seen,
  input  logic        search_fail,
  input  logic [2:0]  band,
  input  logic [3:0]  state,
  input  logic [8:0]  last_count,
  input  logic [1:0]  attempts,
  input  logic [1:0]  losses
);

  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] DIVIDE  = 4'h1;
  localparam logic [3:0] BAND    = 4'h2;
  localparam logic [3:0] STATUS  = 4'h3;
  localparam logic [3:0] COUNTS  = 4'h4;

  logic nsel_invalid;   // sticky

  // WRITES

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run          <= 1'b0;
      auto_search  <= 1'b1;
      restart      <= 1'b0;
      relock       <= 1'b1;
      open_loop    <= 1'b0;
      nsel         <= 3'd4;
      nsel_invalid <= 1'b0;
      manual_band  <= 3'd0;
      pump_codes   <= PUMP_RESET;
    end else begin
      restart <= 1'b0;

      if (write)
        case (addr)
          CONTROL: begin
            run         <= wdata[0];
            auto_search <= wdata[1];
            restart     <= wdata[2];
            relock      <= wdata[3];
            open_loop   <= wdata[4];
          end

          // Codes 5 to 7 have no divide ratio, so they are refused and flagged.
          DIVIDE:
            if (wdata[2:0] > 3'd4)
              nsel_invalid <= 1'b1;
            else
              nsel <= wdata[2:0];

          BAND:
            manual_band <= wdata[2:0];

          default:
            if (addr[3])
              pump_codes[8 * addr[2:0] +: 8] <= wdata[7:0];
        endcase

      if (write && addr == CONTROL && wdata[2])
        nsel_invalid <= 1'b0;
    end

  // READS

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      rdata <= '0;
    else
      case (addr)
        CONTROL: rdata <= {11'd0, open_loop, relock, 1'b0, auto_search, run};
        DIVIDE:  rdata <= {13'd0, nsel};
        BAND:    rdata <= {13'd0, manual_band};
        STATUS:  rdata <= {4'd0, state, 1'b0, band, nsel_invalid, search_fail, loss_seen, locked};
        COUNTS:  rdata <= {losses, attempts, 3'd0, last_count};
        default: rdata <= addr[3] ? {8'd0, pump_codes[8 * addr[2:0] +: 8]} : 16'd0;
      endcase

endmodule
