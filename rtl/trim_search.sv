// Offset trim search of bordrive.
// With the input shorted (cal), we filter the quantizer bitstream qp - qn through a sinc-squared
// (triangular) window and set the 6-bit trim code by successive approximation on the sign of the
// filtered output. A sign search always stops on the same side of zero, so one more window at the
// other neighbour of the last trial code picks whichever of the two leaves the smaller output.
// Every code gets SETTLE_PERIODS of settling before its window opens. The power-on reset clears
// cal and sets mid-scale, a rise of trim_en starts one search, and the code is held otherwise.
module trim_search #(
  parameter int SETTLE_PERIODS = 64,
  parameter int WINDOW_LOG2 = 10
) (
  input  logic       clk,
  input  logic       por_b,
  input  logic       trim_en,
  input  logic       qp, qn,
  output logic       cal,
  output logic [5:0] trim,
  output logic       busy,
  output logic       saturated
);

  localparam int HALF = 1 << WINDOW_LOG2;
  localparam int COUNT_END = SETTLE_PERIODS + 2 * HALF - 1;
  localparam int COUNT_BITS = $clog2(COUNT_END + 1);
  localparam int SUM_BITS = 2 * WINDOW_LOG2 + 2;

  // reset release and trim_en, both into the clock domain
  logic [1:0] reset_sync;
  logic       reset_b;
  logic [2:0] enable_sync;
  logic       start;

  always_ff @(posedge clk or negedge por_b)
    if (!por_b) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_b = reset_sync[1];

  always_ff @(posedge clk or negedge reset_b)
    if (!reset_b) enable_sync <= '0;
    else enable_sync <= {enable_sync[1:0], trim_en};

  assign start = enable_sync[1] && !enable_sync[2];

  // window position and triangular weight
  logic [COUNT_BITS-1:0]  count;
  logic [WINDOW_LOG2:0]   offset_in_window;
  logic [WINDOW_LOG2:0]   weight;
  logic                   in_window;
  logic                   window_done;

  assign offset_in_window = (WINDOW_LOG2 + 1)'(count - COUNT_BITS'(SETTLE_PERIODS));
  assign in_window = count >= COUNT_BITS'(SETTLE_PERIODS);
  assign window_done = count == COUNT_BITS'(COUNT_END);

  // Rising half 1..HALF, falling half HALF-1..0, so the last sample of a window carries no weight.
  assign weight = offset_in_window[WINDOW_LOG2] ? {1'b0, ~offset_in_window[WINDOW_LOG2-1:0]}
                                                : offset_in_window + 1'b1;

  // filtered bitstream
  logic signed [SUM_BITS-1:0] sum;
  logic signed [SUM_BITS-1:0] term;

  always_comb
    case ({qp, qn})
      2'b10: term = SUM_BITS'(weight);
      2'b01: term = -SUM_BITS'(weight);
      default: term = '0;
    endcase

  // search state
  logic [2:0] bit_index;
  logic       rounding;
  logic [5:0] trial_code;
  logic       trial_high;
  logic [SUM_BITS-1:0] trial_size;
  logic       high;
  logic [SUM_BITS-1:0] size;

  assign high = sum > 0;
  assign size = sum < 0 ? -sum : sum;

  // choice between the last trial code and its neighbour
  logic       neighbour_nearer;
  logic [5:0] final_code;
  logic [SUM_BITS-1:0] near_size, far_size;
  logic       end_unresolved;

  assign neighbour_nearer = size < trial_size;
  assign final_code = neighbour_nearer ? trim : trial_code;
  assign near_size = neighbour_nearer ? size : trial_size;
  assign far_size = neighbour_nearer ? trial_size : size;

  // Both codes on one side of zero only happens at an end of the span. The far code's output is
  // then the near one's plus a step, so 3 near > far means more than half a step is left.
  assign end_unresolved = high == trial_high && (final_code == 6'd0 || final_code == 6'd63) &&
                          (SUM_BITS + 2)'(near_size) * 3 > (SUM_BITS + 2)'(far_size);

  always_ff @(posedge clk or negedge reset_b)
    if (!reset_b) begin
      cal <= 1'b0;
      trim <= 6'd32;
      busy <= 1'b0;
      saturated <= 1'b0;
      bit_index <= 3'd5;
      rounding <= 1'b0;
      trial_code <= '0;
      trial_high <= 1'b0;
      trial_size <= '0;
      count <= '0;
      sum <= '0;
    end else if (!busy) begin
      if (start) begin
        cal <= 1'b1;
        trim <= 6'd32;
        busy <= 1'b1;
        saturated <= 1'b0;
        bit_index <= 3'd5;
        rounding <= 1'b0;
        count <= '0;
        sum <= '0;
      end
    end else if (!window_done) begin
      count <= count + 1'b1;
      if (in_window) sum <= sum + term;
    end else begin
      count <= '0;
      sum <= '0;

      if (rounding) begin
        trim <= final_code;
        saturated <= end_unresolved;
        cal <= 1'b0;
        busy <= 1'b0;
      end else if (bit_index != 3'd0) begin
        // a high output asks for a lower code
        if (high) trim[bit_index] <= 1'b0;
        trim[bit_index - 1'b1] <= 1'b1;
        bit_index <= bit_index - 1'b1;
      end else begin
        rounding <= 1'b1;
        trial_code <= trim;
        trial_high <= high;
        trial_size <= size;
        if (high) trim <= trim - 1'b1;
        else if (trim == 6'd63) trim <= 6'd62;
        else trim <= trim + 1'b1;
      end
    end

endmodule
