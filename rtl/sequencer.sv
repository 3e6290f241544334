module sequencer
  import ostrel_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       preset_start,
  input  logic [1:0] preset_wait,
  input  logic [4:0] fcw,
  input  logic       settled,
  input  logic       search_medium,
  input  logic       search_done,
  input  logic       search_failed,
  input  logic       bank_limit,
  input  logic       saturated,
  output logic [3:0] state,
  output logic       load_seeds,
  output logic       hold_mid,
  output logic       load_preset,
  output logic       load_duty,
  output logic       search_start,
  output logic       fcw_changed,
  output logic       align,
  output logic       acquire,
  output logic       engage,
  output logic       track,
  output logic       cal_failed,
  output logic       use_corrected,
  output logic       dco_en,
  output logic       bypass,
  output logic       ref_en
);

  logic [3:0] state_next;
  logic [1:0] wait_count;
  logic [1:0] wait_next;
  logic [1:0] wait_last;
  logic [1:0] stop_count;
  logic [1:0] stop_next;
  logic [3:0] settle_count;
  logic [6:0] acquire_count;
  logic       cold;
  logic       cold_next;
  logic       searched;
  logic [4:0] fcw_searched;
  logic       pulled_short;
  logic       research;

  // A preset start waits preset_wait + 1 cycles, and never less than two. The ring starts under
  // bypass for the first two cycles of the wait, or for the first one of the shortest wait, so that
  // alignment always follows a count taken on a retimed edge.
  assign wait_last = (preset_wait == 2'd0) ? 2'd1 : preset_wait;

  assign load_preset = state == ST_RESET && stop_count == 0 && enable && preset_start;
  assign load_duty = load_preset || state == ST_PRESET_WAIT;
  assign load_seeds = state == ST_RESET || state == ST_PRESET_WAIT;
  assign hold_mid = state == ST_RESET;
  assign align = state == ST_ALIGN;
  assign acquire = state == ST_ACQUIRE;
  assign track = state == ST_TRACK;
  assign engage = acquire && ((settled && settle_count == ACQUIRE_SETTLE - 4'd1) ||
                              acquire_count == ACQUIRE_LIMIT - 7'd1);

  // A preset start counts as a search of the word it started at. A pull-in that ends with the
  // fine code clamped cannot reach the word, and once the phase error has saturated the loop
  // would lose its integer part in tracking, so it searches as on a bank limit.
  assign fcw_changed = fcw != fcw_searched;
  assign pulled_short = acquire && acquire_count == ACQUIRE_LIMIT - 7'd1 && saturated;
  assign research = !searched || fcw_changed || (track && bank_limit) || pulled_short;

  always_comb begin
    state_next = state;
    wait_next = '0;
    stop_next = (stop_count != 0) ? stop_count - 2'd1 : 2'd0;
    cold_next = 1'b0;
    search_start = 1'b0;
    case (state)
      ST_RESET:
        if (load_preset)
          state_next = ST_PRESET_WAIT;
        else if (stop_count == 0 && enable) begin
          state_next = ST_BAND_SEARCH;
          cold_next = 1'b1;
        end
      ST_PRESET_WAIT: begin
        wait_next = wait_count + 2'd1;
        if (wait_count == wait_last)
          state_next = ST_ALIGN;
      end
      ST_ALIGN:
        state_next = ST_ACQUIRE;
      ST_BAND_SEARCH:
        if (!enable) begin
          state_next = ST_RESET;
          stop_next = 2'd2;
        end else if (cold) begin
          // the ring starts under bypass as in a preset start
          wait_next = wait_count + 2'd1;
          cold_next = wait_count != 2'd3;
          search_start = wait_count == 2'd3;
        end else if (fcw_changed)
          search_start = 1'b1;
        else if (search_medium)
          state_next = ST_MEDIUM_SEARCH;
      ST_MEDIUM_SEARCH:
        if (!enable) begin
          state_next = ST_RESET;
          stop_next = 2'd2;
        end else if (fcw_changed) begin
          state_next = ST_BAND_SEARCH;
          search_start = 1'b1;
        end else if (search_done)
          state_next = search_failed ? ST_FAILURE : ST_ALIGN;
      ST_ACQUIRE:
        if (!enable) begin
          state_next = ST_RESET;
          stop_next = 2'd2;
        end else if (research) begin
          state_next = ST_BAND_SEARCH;
          search_start = 1'b1;
        end else if (engage)
          state_next = ST_TRACK;
      ST_TRACK:
        // the ring keeps running two cycles under bypass so that ckr never stops
        if (!enable) begin
          state_next = ST_RESET;
          stop_next = 2'd2;
        end else if (research) begin
          state_next = ST_BAND_SEARCH;
          search_start = 1'b1;
        end
      ST_FAILURE:
        // the codes stay at the nearest band until the control word changes
        if (!enable) begin
          state_next = ST_RESET;
          stop_next = 2'd2;
        end else if (fcw_changed) begin
          state_next = ST_BAND_SEARCH;
          search_start = 1'b1;
        end
      default:
        state_next = ST_RESET;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= ST_RESET;
      wait_count <= '0;
      stop_count <= '0;
      settle_count <= '0;
      acquire_count <= '0;
      cold <= 1'b0;
      searched <= 1'b0;
      use_corrected <= 1'b0;
      fcw_searched <= '0;
      cal_failed <= 1'b0;
      dco_en <= 1'b0;
      bypass <= 1'b1;
      ref_en <= 1'b0;
    end else begin
      state <= state_next;
      wait_count <= wait_next;
      stop_count <= stop_next;
      cold <= cold_next;
      if (!acquire) begin
        settle_count <= '0;
        acquire_count <= '0;
      end else begin
        settle_count <= settled ? settle_count + 4'd1 : 4'd0;
        acquire_count <= acquire_count + 7'd1;
      end

      // Alignment after a band search takes the search's corrected phase. A preset
      // start has measured nothing, so it aligns on the count.
      if (state_next == ST_RESET) begin
        searched <= 1'b0;
        use_corrected <= 1'b0;
        cal_failed <= 1'b0;
      end else if (load_preset) begin
        searched <= 1'b1;
        use_corrected <= 1'b0;
        fcw_searched <= fcw;
        cal_failed <= 1'b0;
      end else if (search_start) begin
        fcw_searched <= fcw;
        cal_failed <= 1'b0;
      end else if (state == ST_MEDIUM_SEARCH && search_done) begin
        searched <= 1'b1;
        use_corrected <= 1'b1;
        cal_failed <= search_failed;
      end

      dco_en <= state_next != ST_RESET || stop_next != 0;
      bypass <= state_next == ST_RESET ||
                (state_next == ST_PRESET_WAIT && wait_next < 2'd2 && wait_next < wait_last) ||
                (state_next == ST_BAND_SEARCH && cold_next && wait_next < 2'd2);
      ref_en <= state_next != ST_RESET;
    end
  end

endmodule
