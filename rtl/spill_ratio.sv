module spill_ratio
  import ostrel_pkg::*;
(
  input  logic               clk,
  input  logic               rst_n,
  input  logic               load_seeds,
  input  logic [15:0]        ratio_seed,
  input  logic               learn,
  input  logic               load_ratio,
  input  logic               ratio_load,
  input  logic [1:0]         ratio_node,
  input  logic [23:0]        ratio_value,
  input  logic               running,
  input  logic [5:0]         medium_code,
  input  logic               spill_up,
  input  logic               spill_down,
  input  logic signed [25:0] integral_before,
  input  logic signed [25:0] integral_after,
  output logic [23:0]        ratio_up,
  output logic [23:0]        ratio_down,
  output logic [15:0]        ratio_est
);

  localparam logic [10:0] WINDOWS_TWO = RATIO_WINDOW << 1;

  // fine codes a medium unit, Q8.16, one a ring node
  logic [2:0][23:0] ratio;
  logic [2:0]       learned;

  // unit i sits on node i mod 3: a spill up switches unit 62 - medium off,
  // a spill down switches unit 63 - medium on
  logic [1:0] up_node;
  logic [1:0] down_node;

  assign up_node = 2'((7'd62 - 7'(medium_code)) % 7'd3);
  assign down_node = 2'((7'd63 - 7'(medium_code)) % 7'd3);
  assign ratio_up = ratio[up_node];
  assign ratio_down = ratio[down_node];

  // Mean of the three, Q8.8, as their sum times 2^19 / 3 rounded up. The sum is taken every ten
  // cycles and multiplied two bits a cycle, so the mean lags the ratios by 10 to 20 cycles.
  localparam logic [17:0] THIRD_Q19 = 18'd174763;
  localparam logic [3:0]  MEAN_STEPS = 4'd9;

  logic [17:0] ratio_total;
  logic [3:0]  mean_count;
  logic [19:0] mean_high;
  logic [17:0] mean_low;
  logic [19:0] mean_sum;

  assign ratio_total = 18'(ratio[0][23:8]) + 18'(ratio[1][23:8]) + 18'(ratio[2][23:8]);
  assign mean_sum = mean_high + (mean_low[0] ? 20'(THIRD_Q19) : 20'd0) +
                    (mean_low[1] ? 20'(THIRD_Q19) << 1 : 20'd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ratio_est <= '0;
      mean_count <= '0;
      mean_high <= '0;
      mean_low <= '0;
    end else if (mean_count == '0) begin
      ratio_est <= 16'({mean_high, mean_low} >> 19);
      mean_count <= MEAN_STEPS;
      mean_high <= '0;
      mean_low <= ratio_total;
    end else begin
      mean_high <= mean_sum >> 2;
      mean_low <= {mean_sum[1:0], mean_low[17:2]};
      mean_count <= mean_count - 4'd1;
    end
  end

  // measurement around a spill
  logic [10:0]        spill_age;
  logic               measuring;
  logic [1:0]         spill_node;
  logic               spill_rising;
  logic signed [25:0] spill_before;
  logic signed [25:0] spill_middle;

  // A spill back on the same unit within the window means that the unit is
  // worth more than its ratio. The ratio takes the integral's travel since
  // the spill, by a quarter at most, because a loss of lock in between can
  // stretch the travel. A learned ratio is raised only from a settled
  // integral. A node not yet measured is raised on every spill back, because
  // a ratio far too low makes the loop spill to and fro and no window
  // settles, and its first measurement replaces the ratio anyway.
  logic               spilled;
  logic               spilled_back;
  logic [1:0]         node;

  assign spilled = spill_up || spill_down;
  assign node = spill_up ? up_node : down_node;
  assign spilled_back = spill_up != spill_rising && node == spill_node &&
                        (measuring || (!learned[node] && spill_age < WINDOWS_TWO));

  // Ratio from the integral one and two windows after the spill, less the
  // integral's own slope over the second window. A first measurement within
  // a factor of 2 replaces the seed. A learned ratio takes half of
  // measurements within a sixteenth of it, because a window upset by a loss
  // of lock or a turn of the drift can be far off, and the other two nodes
  // take a quarter of it, because temperature moves every unit alike.
  logic [10:0] age_next;

  assign age_next = spill_age + 11'd1;

  // A spill and a window's end never fall on the same cycle, so the travel of a spill back and
  // the measurement at a window's end share one change and one difference from the node's ratio.
  logic [1:0]         judged_node;
  logic [23:0]        judged;
  logic signed [27:0] reach_down;
  logic signed [27:0] change_down;
  logic signed [27:0] change;
  logic signed [27:0] difference;
  logic [24:0]        travel_limit;
  logic [23:0]        raised;
  logic               first_fits;
  logic               learned_fits;
  logic [23:0]        measured_ratio;
  logic [23:0]        moved;
  logic [25:0]        shared;

  assign judged_node = spilled ? node : spill_node;
  assign judged = ratio[judged_node];
  assign reach_down = spilled ? 28'(integral_before) : (28'(spill_middle) <<< 1) - 28'(integral_after);
  assign change_down = reach_down - 28'(spill_before);
  assign change = spill_rising ? -change_down : change_down;
  assign difference = change - signed'({4'b0, judged});

  assign travel_limit = {1'b0, judged} + 25'(judged >> 2);
  assign raised = (difference <= 0) ? judged :
                  (difference < signed'({6'b0, judged[23:2]})) ? change[23:0] :
                  travel_limit[24] ? '1 : travel_limit[23:0];

  assign first_fits = change > signed'({5'b0, judged[23:1]}) && change < signed'({3'b0, judged, 1'b0});
  assign learned_fits = difference < signed'({8'b0, judged[23:4]}) && difference > -signed'({8'b0, judged[23:4]});
  assign measured_ratio = (change > 28'sh0FF_FFFF) ? '1 : change[23:0];
  assign moved = 24'(signed'({4'b0, judged}) + (difference >>> 1));
  assign shared = 26'(difference >>> 2);

  // next ratios before the floor, node by node
  logic             window_end;
  logic             raise_node;
  logic             first_taken;
  logic             learned_taken;
  logic             search_taken;
  logic [2:0][23:0] ratio_next;

  assign window_end = spill_age < WINDOWS_TWO && age_next == WINDOWS_TWO && measuring;
  assign raise_node = running && spilled && spilled_back;
  assign first_taken = running && !spilled && window_end && !learned[spill_node] && first_fits;
  assign learned_taken = running && !spilled && window_end && learned[spill_node] && learned_fits;
  assign search_taken = !running && learn && ratio_load;

  for (genvar n = 0; n < RING_NODES; n++) begin : next_node
    always_comb begin
      if (load_seeds)
        ratio_next[n] = {ratio_seed, 8'b0};
      else if (raise_node && node == 2'(n))
        ratio_next[n] = raised;
      else if (first_taken && spill_node == 2'(n))
        ratio_next[n] = measured_ratio;
      else if (learned_taken)
        ratio_next[n] = (spill_node == 2'(n)) ? moved : 24'(signed'({2'b0, ratio[n]}) + signed'(shared));
      else if (search_taken && ratio_node == 2'(n))
        ratio_next[n] = ratio_value;
      else
        ratio_next[n] = ratio[n];
    end
  end

  // A ratio of zero gives no preload and a spill margin alone, so no window ever fits it and
  // the spill-back rule cannot raise it. Each node is held at half the mean of the other two
  // and at RATIO_MIN at least. One node is floored a cycle in turn, so a floor lands within
  // three cycles of the change that sets it. A search hands its nodes on one at a time, so the
  // floors wait for it to end rather than lift a node against the others' old ratios.
  logic [1:0]  floor_node;
  logic [1:0]  first_other;
  logic [1:0]  second_other;
  logic [24:0] others;
  logic [23:0] floor_value;
  logic        lifted;

  assign first_other = (floor_node == 2'd2) ? 2'd0 : floor_node + 2'd1;
  assign second_other = (floor_node == 2'd0) ? 2'd2 : floor_node - 2'd1;
  assign others = 25'(ratio_next[first_other]) + 25'(ratio_next[second_other]);
  assign floor_value = (24'(others >> 2) > RATIO_MIN) ? 24'(others >> 2) : RATIO_MIN;
  assign lifted = !learn && ratio_next[floor_node] < floor_value;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      floor_node <= '0;
    else
      floor_node <= (floor_node == 2'd2) ? 2'd0 : floor_node + 2'd1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ratio <= '0;
      learned <= '0;
      spill_age <= WINDOWS_TWO;
      measuring <= 1'b0;
      spill_node <= '0;
      spill_rising <= 1'b0;
      spill_before <= '0;
      spill_middle <= '0;
    end else begin
      ratio <= ratio_next;
      if (lifted)
        ratio[floor_node] <= floor_value;
      if (load_seeds) begin
        learned <= '0;
        measuring <= 1'b0;
        spill_age <= WINDOWS_TWO;
      end else if (running) begin
        if (spilled) begin
          measuring <= !spilled_back && spill_age >= RATIO_WINDOW;
          spill_node <= node;
          spill_rising <= spill_up;
          spill_before <= integral_before;
          spill_age <= '0;
        end else if (spill_age < WINDOWS_TWO) begin
          spill_age <= age_next;
          if (age_next == RATIO_WINDOW)
            spill_middle <= integral_after;
          else if (age_next == WINDOWS_TWO && measuring) begin
            if (!learned[spill_node] && first_fits)
              learned[spill_node] <= 1'b1;
            measuring <= 1'b0;
          end
        end
      end else if (learn) begin
        measuring <= 1'b0;
        spill_age <= WINDOWS_TWO;
        if (load_ratio)
          learned <= '0;
      end
    end
  end

endmodule
