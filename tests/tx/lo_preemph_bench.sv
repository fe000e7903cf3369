// lo_preemph against its former single-cycle datapath, on random and GFSK input, alone and in lo_tx.
`timescale 1ns / 1fs

module lo_preemph_bench;

  localparam int LATENCY       = 13;
  localparam int SPACING       = 20;
  localparam int RANDOM_BLOCKS = 400;
  localparam int BLOCK_SAMPLES = 500;
  localparam int PN9_BITS      = 2 * 511;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               clear = 1'b0;
  logic               sample = 1'b0;
  logic signed [12:0] x = '0;
  logic signed [12:0] y;
  logic signed [12:0] y_reference;

  logic               run = 1'b0;
  logic               tx_data = 1'b0;
  logic               tx_strobe;
  logic               tx_sample;
  logic signed [12:0] shaped;
  logic signed [12:0] offset;

  lo_preemph dut (.clk, .rst_n, .clear, .sample, .x, .y);

  lo_preemph_reference reference (.clk, .rst_n, .clear, .sample, .x, .y(y_reference));

  lo_tx tx (.clk, .rst_n, .run, .tx_data, .tx_strobe, .sample(tx_sample), .shaped, .offset);

  always #15.625 clk = ~clk;

  // RANDOM NUMBERS
  logic [31:0] seed = 32'h1d2c_3b4a;

  function automatic logic [31:0] next_random();
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return seed;
  endfunction

  function automatic int below(input int limit);
    return int'(next_random() % 32'(limit));
  endfunction

  function automatic logic signed [12:0] any_value();
    return 13'(next_random());
  endfunction

  // CHECKS
  // Every cycle, y must equal the reference's value LATENCY cycles earlier, or zero from a clear on.
  typedef struct {
    longint             due;
    logic signed [12:0] value;
  } update_t;

  update_t            queue [$];
  logic               checking = 1'b0;
  longint             edges = 0;
  logic               taken = 1'b0;
  logic signed [12:0] expected = '0;
  int                 samples = 0;
  int                 cycles = 0;
  int                 mismatches = 0;
  int                 saturated = 0;
  int                 busy_clears = 0;
  int                 early_samples = 0;

  logic               tx_taken = 1'b0;
  logic signed [12:0] tx_offset = '0;
  int                 tx_samples = 0;
  int                 tx_mismatches = 0;

  always @(posedge clk) begin
    if (checking) begin
      if (queue.size() > 0 && queue[0].due == edges - 1) begin
        expected = queue[0].value;
        void'(queue.pop_front());
        samples++;
        if (expected == 13'sd4095 || expected == -13'sd4096)
          saturated++;
      end
      cycles++;
      if (y !== expected) begin
        mismatches++;
        if (mismatches <= 10)
          $display("FAIL edge %0d: y %0d, reference %0d", edges, y, expected);
      end

      if (taken)
        queue.push_back('{due: edges - 1 + longint'(LATENCY), value: y_reference});

      if (clear) begin
        if (dut.busy)
          busy_clears++;
        queue.delete();
        expected = '0;
      end
      if (sample && !clear && dut.busy)
        early_samples++;
      taken = sample && !clear;

      // lo_tx's offset in its sample cycle, against the reference one cycle after it took shaped
      if (tx_taken && run) begin
        tx_samples++;
        if (tx_offset !== y_reference) begin
          tx_mismatches++;
          if (tx_mismatches <= 10)
            $display("FAIL edge %0d: lo_tx offset %0d, reference %0d", edges, tx_offset, y_reference);
        end
      end
      tx_taken  = tx_sample && run;
      tx_offset = offset;
    end
    edges++;
  end

  // DRIVERS
  task automatic take(input logic signed [12:0] value, input int spacing);
    @(negedge clk);
    x      = value;
    sample = 1'b1;
    @(negedge clk);
    sample = 1'b0;
    // A clear now and then, mostly while the products are being formed.
    if (below(300) == 0) begin
      repeat (below(spacing - 2)) @(negedge clk);
      clear = 1'b1;
      repeat (1 + below(3)) @(negedge clk);
      clear = 1'b0;
    end else begin
      repeat (spacing - 2) @(negedge clk);
    end
  endtask

  task automatic random_block(input int style, input int spacing);
    logic signed [12:0] level = any_value();
    int                 hold = 0;
    int                 period = 1 + below(8);
    for (int index = 0; index < BLOCK_SAMPLES; index++) begin
      case (style)
        0: take(any_value(), spacing);
        // full-scale square wave
        1: take((index / period) % 2 == 0 ? -13'sd4096 : 13'sd4095, spacing);
        // random steps, full scale among them
        2: begin
          if (hold == 0) begin
            hold = 1 + below(50);
            case (below(4))
              0:       level = 13'sd4095;
              1:       level = -13'sd4096;
              default: level = any_value();
            endcase
          end
          hold--;
          take(level, spacing);
        end
        // small noise on a level
        3: take(level + 13'(below(17)) - 13'sd8, spacing);
        // a step and a long decay to the new level
        4: take(index < BLOCK_SAMPLES / 4 ? level : '0, spacing);
        default: begin
          case (below(3))
            0:       take(13'sd4095, spacing);
            1:       take(-13'sd4096, spacing);
            default: take('0, spacing);
          endcase
        end
      endcase
    end
  endtask

  logic [8:0] pn9 = '1;

  initial begin
    repeat (3) @(negedge clk);
    rst_n    = 1'b1;
    checking = 1'b1;

    // RANDOM INPUT
    // Most blocks space the samples as lo_tx does, and some at anything from LATENCY + 1 up.
    for (int block = 0; block < RANDOM_BLOCKS; block++)
      random_block(below(6), (block % 4 == 3) ? LATENCY + 1 + below(27) : SPACING);

    // GFSK INPUT
    // A PN9 through lo_tx, whose shaped value both filters take at lo_tx's sample, with run
    // dropped twice on the way.
    @(negedge clk);
    run = 1'b1;
    for (int bit_index = 0; bit_index < PN9_BITS; ) begin
      @(negedge clk);
      x      = shaped;
      sample = tx_sample;
      clear  = !run;
      if (tx_strobe) begin
        tx_data = pn9[0];
        pn9     = {pn9[4] ^ pn9[0], pn9[8:1]};
        bit_index++;
        if (bit_index == PN9_BITS / 3 || bit_index == 2 * PN9_BITS / 3) begin
          @(negedge clk);
          run    = 1'b0;
          clear  = 1'b1;
          sample = 1'b0;
          repeat (7 + below(40)) @(negedge clk);
          run = 1'b1;
        end
      end
    end
    @(negedge clk);
    run    = 1'b0;
    sample = 1'b0;
    clear  = 1'b1;
    repeat (2 * SPACING) @(negedge clk);

    $display("lo_preemph_bench: %0d samples and %0d cycles compared, %0d mismatches, %0d saturated, %0d clears while busy",
             samples, cycles, mismatches, saturated, busy_clears);
    $display("lo_preemph_bench: %0d lo_tx samples compared, %0d mismatches", tx_samples, tx_mismatches);
    if (mismatches != 0 || tx_mismatches != 0)
      $fatal(1, "lo_preemph_bench failed");
    if (early_samples != 0 || queue.size() != 0)
      $fatal(1, "lo_preemph_bench: %0d samples came before the last was done", early_samples);
    if (samples < RANDOM_BLOCKS * BLOCK_SAMPLES / 2 || saturated == 0 || busy_clears == 0 || tx_samples < PN9_BITS * 6)
      $fatal(1, "lo_preemph_bench: the input did not reach every case");
    $display("pass lo_preemph_bench");
    $finish;
  end

endmodule
