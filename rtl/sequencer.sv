// Start-up sequencer: bias settling, band search by counting, acquisition and lock supervision.
module sequencer #(
  parameter int WIDTH          = 5,
  parameter int SETTLE_CYCLES  = 32,
  parameter int WAIT_CYCLES    = 8,
  parameter int COUNT_CYCLES   = 64,
  parameter int ACQUIRE_CYCLES = 512,
  parameter int HOLD_CYCLES    = 4096,
  // One count is 1/64 of the target. When the counts of two adjacent bands
  // bracket the target, the nearer band is taken whatever its distance: with
  // preset at the window centre each band reaches more than half a band step
  // either side of its count, as long as adjacent bands overlap. Otherwise an
  // interior band is taken only within FINE_RANGE counts of 64. A count that
  // passes for a band that still cannot reach the target is caught by the
  // acquisition timeout.
  parameter int FINE_RANGE     = 5,
  // A target outside the search's span is judged against the reach of the end
  // band instead, which is far wider below the centre of band 0 than above
  // that of band 7. Both limits are the smallest band0_reach_counts and
  // band7_reach_counts of the ico bench over the corners, rounded down, and
  // must be retuned whenever the band DAC changes. HIGH_END_RANGE is one
  // count lower again, so a count that reads one high never passes a band 7
  // that cannot reach the target.
  parameter int LOW_END_RANGE  = 24,  // counts above 64 in band 0
  parameter int HIGH_END_RANGE = 1    // counts below 64 in band 7
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             run,
  input  logic             auto_search,
  input  logic             relock,
  input  logic             open_loop,
  input  logic             restart,
  input  logic [2:0]       manual_band,
  input  logic [WIDTH-1:0] div_edges,
  input  logic             locked,
  input  logic             loss,
  output logic             enable,
  output logic             settle,
  output logic             preset,
  output logic [2:0]       band,
  output logic             track,        // lock detector runs
  output logic             search_fail,
  output logic             loss_seen,    // sticky
  output logic [3:0]       state,
  output logic [8:0]       last_count,
  output logic [1:0]       attempts,
  output logic [1:0]       losses
);

  localparam logic [3:0] IDLE    = 4'd0;
  localparam logic [3:0] SETTLE  = 4'd1;
  localparam logic [3:0] WAIT    = 4'd2;
  localparam logic [3:0] COUNT   = 4'd3;
  localparam logic [3:0] ACQUIRE = 4'd4;
  localparam logic [3:0] LOCKED  = 4'd5;
  localparam logic [3:0] TRACK   = 4'd6;
  localparam logic [3:0] OPEN    = 4'd7;
  localparam logic [3:0] FAIL    = 4'd8;

  // Search steps 0 to 2 set the band bits, 3 counts the chosen band and 4 its
  // upper neighbour. Step 5 marks the wait before a manual-band retry.
  localparam logic [2:0] LOW_STEP  = 3'd3;
  localparam logic [2:0] HIGH_STEP = 3'd4;
  localparam logic [2:0] HOLD_STEP = 3'd5;

  localparam logic [8:0] TARGET = 9'(COUNT_CYCLES);

  logic [12:0] timer;
  logic [2:0]  step;
  logic [2:0]  result;       // band bits accepted so far
  logic [8:0]  count;
  logic [8:0]  low_count;

  assign track = (state == ACQUIRE) || (state == LOCKED) || (state == TRACK);

  // COUNT AND DISTANCE

  logic [9:0] sum;
  logic [8:0] total, total_distance, low_distance;

  assign sum            = {1'b0, count} + 10'(div_edges);
  assign total          = sum[9] ? 9'h1ff : sum[8:0];
  assign total_distance = (total >= TARGET) ? total - TARGET : TARGET - total;
  assign low_distance   = (low_count >= TARGET) ? low_count - TARGET : TARGET - low_count;

  logic       count_done;
  logic       bracketed;
  logic [2:0] chosen;
  logic [8:0] chosen_count, chosen_distance, reach;

  assign count_done = (state == COUNT) && (timer == 13'(COUNT_CYCLES - 1));
  assign bracketed  = (step == HIGH_STEP) && (low_count <= TARGET) && (total >= TARGET);

  always_comb begin
    chosen          = result;
    chosen_count    = low_count;
    chosen_distance = low_distance;
    if (step == LOW_STEP) begin
      chosen_count    = total;
      chosen_distance = total_distance;
    end else if (total_distance < low_distance) begin
      chosen          = result + 3'd1;
      chosen_count    = total;
      chosen_distance = total_distance;
    end
  end

  // END BAND LIMITS

  always_comb
    if (chosen == 3'd0 && chosen_count > TARGET)
      reach = 9'(LOW_END_RANGE);
    else if (chosen == 3'd7 && chosen_count < TARGET)
      reach = 9'(HIGH_END_RANGE);
    else
      reach = 9'(FINE_RANGE);

  // DECISIONS

  logic search_start, hold_start, acquire_start, open_start, fail_start;
  logic band_ready, retry, retried;

  always_comb begin
    band_ready    = 1'b0;
    retry         = 1'b0;
    retried       = 1'b0;
    search_start  = 1'b0;
    hold_start    = 1'b0;
    acquire_start = 1'b0;
    open_start    = 1'b0;
    fail_start    = 1'b0;

    case (state)
      SETTLE:
        if (timer == 13'(SETTLE_CYCLES - 1)) begin
          if (auto_search)
            search_start = 1'b1;
          else
            band_ready = 1'b1;
        end

      WAIT:
        if (step == HOLD_STEP && timer == 13'(WAIT_CYCLES - 1))
          acquire_start = 1'b1;

      COUNT:
        if (count_done && (step == HIGH_STEP || (step == LOW_STEP && result == 3'd7))) begin
          if (!bracketed && chosen_distance > reach)
            fail_start = 1'b1;
          else
            band_ready = 1'b1;
        end

      ACQUIRE: begin
        retry   = !locked && timer == 13'(ACQUIRE_CYCLES - 1);
        retried = attempts != 2'd0;
      end

      LOCKED: begin
        retry   = loss && relock;
        retried = losses != 2'd0;
      end

      default: ;
    endcase

    // With the band set, open loop keeps preset high and skips acquisition.
    if (band_ready) begin
      if (open_loop)
        open_start = 1'b1;
      else
        acquire_start = 1'b1;
    end

    // A failed acquisition or a loss with relock on tries again once: a new
    // search, or a new wait in the manual band. The second one fails.
    if (retry) begin
      if (retried)
        fail_start = 1'b1;
      else if (auto_search)
        search_start = 1'b1;
      else
        hold_start = 1'b1;
    end
  end

  // STATE

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      enable      <= 1'b0;
      settle      <= 1'b0;
      preset      <= 1'b1;
      band        <= 3'd0;
      timer       <= '0;
      step        <= '0;
      result      <= '0;
      count       <= '0;
      low_count   <= '0;
      last_count  <= '0;
      attempts    <= '0;
      losses      <= '0;
      search_fail <= 1'b0;
      loss_seen   <= 1'b0;

    end else if (!run) begin
      state  <= IDLE;
      enable <= 1'b0;
      settle <= 1'b0;
      preset <= 1'b1;
      timer  <= '0;

    end else if (restart || state == IDLE) begin
      state       <= SETTLE;
      enable      <= 1'b1;
      settle      <= 1'b1;
      preset      <= 1'b1;
      band        <= auto_search ? 3'd4 : manual_band;
      timer       <= '0;
      attempts    <= '0;
      losses      <= '0;
      search_fail <= 1'b0;
      loss_seen   <= 1'b0;

    end else begin
      timer <= timer + 1'b1;

      case (state)
        SETTLE:
          if (timer == 13'(SETTLE_CYCLES - 1))
            settle <= 1'b0;

        WAIT:
          if (timer == 13'(WAIT_CYCLES - 1) && step != HOLD_STEP) begin
            state <= COUNT;
            timer <= '0;
            count <= '0;
          end

        COUNT: begin
          count <= total;
          if (count_done) begin
            last_count <= total;
            state      <= WAIT;
            timer      <= '0;
            case (step)
              3'd0, 3'd1, 3'd2: begin
                // keep the trial bit when the band runs slow
                result <= (total < TARGET) ? band : result;
                if (step == 3'd2)
                  band <= (total < TARGET) ? band : result;
                else
                  band <= ((total < TARGET) ? band : result) | (3'b010 >> step);
                step <= step + 1'b1;
              end
              LOW_STEP: begin
                low_count <= total;
                band      <= result + 3'd1;
                step      <= HIGH_STEP;
              end
              default: ;
            endcase
            if (step == HIGH_STEP || (step == LOW_STEP && result == 3'd7))
              band <= chosen;
          end
        end

        ACQUIRE:
          if (locked) begin
            state <= LOCKED;
            timer <= '0;
          end else if (timer == 13'(ACQUIRE_CYCLES - 1)) begin
            attempts <= attempts + 1'b1;
          end

        LOCKED: begin
          if (timer == 13'(HOLD_CYCLES - 1)) begin
            timer    <= timer;
            attempts <= '0;
            losses   <= '0;
          end
          if (loss) begin
            loss_seen <= 1'b1;
            timer     <= '0;
            if (relock)
              losses <= losses + 1'b1;
            else
              state <= TRACK;
          end
        end

        TRACK:
          if (locked) begin
            state <= LOCKED;
            timer <= '0;
          end

        default:
          timer <= timer;
      endcase

      // TRANSITIONS

      if (search_start) begin
        state  <= WAIT;
        step   <= '0;
        result <= '0;
        band   <= 3'd4;
        preset <= 1'b1;
        timer  <= '0;
      end

      if (hold_start) begin
        state  <= WAIT;
        step   <= HOLD_STEP;
        band   <= manual_band;
        preset <= 1'b1;
        timer  <= '0;
      end

      if (acquire_start) begin
        state  <= ACQUIRE;
        preset <= 1'b0;
        timer  <= '0;
      end

      if (open_start)
        state <= OPEN;

      if (fail_start) begin
        state       <= FAIL;
        search_fail <= 1'b1;
        preset      <= 1'b1;
      end
    end

endmodule
