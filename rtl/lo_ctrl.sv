// Calibration and control logic of the synthesizer, with its clock-domain crossings.
module lo_ctrl #(
  // 1880 would give code 16 on a linear 12 MHz/V oscillator. The trim reads the gain over the
  // vlo-to-vhi chord while the loop locks near vmid, where the gain is higher, so K is scaled by
  // the chord-to-vmid ratio that the vco bench measures at tt (0.891, schematic).
  parameter int TRIM_K = 1676
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        pre_clk,
  input  logic        div_clk,
  input  logic        reg_write,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  input  logic        vlow,
  input  logic        vhigh,
  input  logic        amp_ok,
  output logic        en,
  output logic        cal,
  output logic [3:0]  band,
  output logic [4:0]  icp,
  output logic [3:0]  tail,
  output logic        force_lo,
  output logic        force_mid,
  output logic        force_hi,
  output logic        c1_hold,
  output logic        c1_pre,
  output logic        vwin_en,
  output logic [3:0]  p,
  output logic        s,
  output logic        locked,
  output logic        cal_fail,
  input  logic        tx_data,
  output logic        tx_strobe,
  output logic        tx_valid
);

  localparam int PAYLOAD_BITS = 22;   // dither_en, hold, frac

  logic [1:0]  ref_reset_sync;
  logic [1:0]  div_reset_sync;
  logic        ref_rst_n;
  logic        pre_rst_n;
  logic        div_rst_n;
  logic        ref_reset_clk;
  logic        div_reset_clk;

  logic [1:0]  vlow_sync;
  logic [1:0]  vhigh_sync;
  logic        vlow_s;
  logic        vhigh_s;
  logic [1:0]  amp_ok_sync;
  logic        amp_ok_s;
  logic [1:0]  overload_sync;

  logic        enable;
  logic        dither_en;
  logic        restart;
  logic [3:0]  channel;
  logic        band_override;
  logic [3:0]  band_value;
  logic        code_override;
  logic [4:0]  code_value;
  logic        tail_override;
  logic [3:0]  tail_value;
  logic [19:0] frac;
  /* verilator lint_off UNUSEDSIGNAL */
  logic        tx_sample;                     // lo_tx's outputs for benches
  logic signed [12:0] tx_shaped;
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [12:0] tx_offset;

  logic        tail_clear;
  logic        tail_start;
  logic        tailing;
  logic        tail_done;
  logic        amp_check;
  logic        amp_low;
  logic        amp_raised;
  logic        amp_checked;
  logic        amp_lost_event;
  logic        search_start;
  logic        searching;
  logic        search_done;
  logic        search_fail;
  logic [3:0]  search_band;
  logic        search_count_start;
  logic        trim_start;
  logic        trimming;
  logic        retrimming;
  logic        trim_done;
  logic        trim_fail;
  logic [4:0]  trim_code;
  logic        trim_count_start;
  logic        count_valid;
  logic [13:0] count;
  logic        lock_enable;
  logic        lock_seen;
  logic        dsm_hold;
  logic        lost_event;
  logic [4:0]  code;

  logic [PAYLOAD_BITS-1:0] payload_want;
  logic [PAYLOAD_BITS-1:0] payload_sent;
  logic [5:0]              setting_want;      // dither_en, hold, channel
  logic [5:0]              setting_sent;
  logic                    setting_moving;    // a new setting is on its way to div_clk
  logic                    send;
  logic                    send_clk;
  logic                    take;
  logic                    take_clk;
  logic                    handshake_clk;
  logic                    channel_pending;
  logic                    request;
  logic [1:0]              acknowledge_sync;
  logic [1:0]              request_sync;
  logic                    request_seen;
  logic [PAYLOAD_BITS-1:0] payload_div;
  logic [2:0]              div_gray;
  logic [2:0]              div_count;
  logic [2:0]              div_count_next;
  logic [5:0]              div_gray_sync;         // second stage in 5:3
  logic [2:0]              div_gray_s;
  logic                    overload;

  // RESET SYNCHRONISERS
  // Each synchroniser stops once it has released its domain, and rst_n opens its gate again at
  // once. An edge that gets through as rst_n falls meets flops that are already cleared.
  lo_clock_gate ref_reset_gate (
    .clk    (ref_clk),
    .enable (!rst_n || !ref_reset_sync[1]),
    .gated  (ref_reset_clk)
  );

  lo_clock_gate div_reset_gate (
    .clk    (div_clk),
    .enable (!rst_n || !div_reset_sync[1]),
    .gated  (div_reset_clk)
  );

  always_ff @(posedge ref_reset_clk or negedge rst_n)
    if (!rst_n) ref_reset_sync <= '0;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge div_reset_clk or negedge rst_n)
    if (!rst_n) div_reset_sync <= '0;
    else        div_reset_sync <= {div_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];
  assign div_rst_n = div_reset_sync[1];

  // The pre_clk side is released without a synchroniser. Its gated flops have no clock until a count
  // starts, long after the release, and the enable synchroniser's flops hold zero across it, so no
  // flop can see the release near an edge that changes it.
  assign pre_rst_n = rst_n;

  // FLAG SYNCHRONISERS
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      vlow_sync     <= '0;
      vhigh_sync    <= '0;
      amp_ok_sync   <= '0;
      overload_sync <= '0;
      div_gray_sync <= '0;
    end else begin
      vlow_sync     <= {vlow_sync[0], vlow};
      vhigh_sync    <= {vhigh_sync[0], vhigh};
      amp_ok_sync   <= {amp_ok_sync[0], amp_ok};
      overload_sync <= {overload_sync[0], overload};
      div_gray_sync <= {div_gray_sync[2:0], div_gray};
    end
  end

  assign vlow_s     = vlow_sync[1];
  assign vhigh_s    = vhigh_sync[1];
  assign amp_ok_s   = amp_ok_sync[1];
  assign div_gray_s = div_gray_sync[5:3];

  // REGISTERS
  lo_regs regs (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .reg_write     (reg_write),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_rdata     (reg_rdata),
    .enable        (enable),
    .dither_en     (dither_en),
    .restart       (restart),
    .channel       (channel),
    .band_override (band_override),
    .band_value    (band_value),
    .code_override (code_override),
    .code_value    (code_value),
    .tail_override (tail_override),
    .tail_value    (tail_value),
    .tx_valid      (tx_valid),
    .channel_pending (channel_pending),
    .locked        (locked),
    .lost_event    (lost_event),
    .cal_fail      (cal_fail),
    .overload      (overload_sync[1]),
    .vlow          (vlow_s),
    .vhigh         (vhigh_s),
    .band          (band),
    .code          (code),
    .tail          (tail),
    .amp_ok        (amp_ok_s),
    .amp_low       (amp_low),
    .amp_raised    (amp_raised),
    .amp_lost_event(amp_lost_event)
  );

  // A detector that read low at code 15 says nothing about the swing in lock, so it raises no amp_lost.
  assign amp_lost_event = locked && amp_checked && !amp_low && !amp_ok_s;

  assign frac = lo_channel_pkg::channel_frac(channel);

  // SEQUENCE
  lo_sequencer sequencer (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .enable        (enable),
    .restart       (restart),
    .vlow          (vlow_s),
    .vhigh         (vhigh_s),
    .tail_clear    (tail_clear),
    .tail_start    (tail_start),
    .tailing       (tailing),
    .tail_done     (tail_done),
    .tail_override (tail_override),
    .search_start  (search_start),
    .searching     (searching),
    .search_done   (search_done),
    .search_fail   (search_fail),
    .search_band   (search_band),
    .trim_start    (trim_start),
    .trimming      (trimming),
    .retrimming    (retrimming),
    .trim_done     (trim_done),
    .trim_fail     (trim_fail),
    .amp_check     (amp_check),
    .lock_enable   (lock_enable),
    .lock_seen     (lock_seen),
    .band_override (band_override),
    .band_value    (band_value),
    .code          (code),
    .band          (band),
    .icp           (icp),
    .en            (en),
    .cal           (cal),
    .force_mid     (force_mid),
    .c1_hold       (c1_hold),
    .c1_pre        (c1_pre),
    .vwin_en       (vwin_en),
    .dsm_hold      (dsm_hold),
    .locked        (locked),
    .lost          (lost_event),
    .cal_fail      (cal_fail)
  );

  lo_tail_trim tail_trim (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .clear         (tail_clear),
    .start         (tail_start),
    .cancel        (!tailing),
    .band_check    (amp_check),
    .amp_ok        (amp_ok_s),
    .tail_override (tail_override),
    .tail_value    (tail_value),
    .tail          (tail),
    .done          (tail_done),
    .amp_low       (amp_low),
    .amp_raised    (amp_raised),
    .amp_checked   (amp_checked)
  );

  lo_band_search band_search (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .start       (search_start),
    .cancel      (!searching),
    .frac        (frac),
    .count_start (search_count_start),
    .count_valid (count_valid),
    .count       (count),
    .band        (search_band),
    .done        (search_done),
    .fail        (search_fail)
  );

  lo_gain_trim #(.TRIM_K(TRIM_K)) gain_trim (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .start       (trim_start),
    .cancel      (!trimming),
    .short_count (retrimming),
    .force_lo    (force_lo),
    .force_hi    (force_hi),
    .count_start (trim_count_start),
    .count_valid (count_valid),
    .count       (count),
    .code        (trim_code),
    .done        (trim_done),
    .fail        (trim_fail)
  );

  // A band override can end SEARCH in the middle of a count, so the count is cancelled as TRIM
  // begins rather than handed to the trim.
  lo_freq_counter freq_counter (
    .ref_clk   (ref_clk),
    .ref_rst_n (ref_rst_n),
    .pre_clk   (pre_clk),
    .pre_rst_n (pre_rst_n),
    .run       (searching || trimming),
    .start     (search_count_start | trim_count_start),
    .cancel    (trim_start || !(searching || trimming)),
    .long_gate (trimming && !retrimming),
    .valid     (count_valid),
    .count     (count)
  );

  lo_lock_detect lock_detect (
    .clk       (ref_clk),
    .rst_n     (ref_rst_n),
    .enable    (lock_enable),
    .div_gray  (div_gray_s),
    .vwin_flag (vlow_s | vhigh_s),
    .locked    (lock_seen)
  );

  assign code = code_override ? code_value : trim_code;

  // TRANSMIT
  // tx_valid already holds tx_en and every condition on it, so lo_tx stops in the cycle that
  // tx_valid falls.
  lo_tx tx (
    .clk       (ref_clk),
    .rst_n     (ref_rst_n),
    .run       (tx_valid),
    .tx_data   (tx_data),
    .tx_strobe (tx_strobe),
    .sample    (tx_sample),
    .shaped    (tx_shaped),
    .offset    (tx_offset)
  );

  // MODULATOR SETTINGS INTO DIV_CLK
  // A new setting waits until the previous one is acknowledged, and payload_sent does not
  // change until then. A transmit sample changes only the fraction, and its round trip of about
  // 7 cycles fits in the 20 between samples. Only a change of channel, dither or hold counts as
  // pending for tx_valid, until lo_dsm has acknowledged it.
  assign payload_want = {dither_en, dsm_hold, frac + {{7{tx_offset[12]}}, tx_offset}};
  assign setting_want = {dither_en, dsm_hold, channel};
  assign channel_pending = setting_want != setting_sent || setting_moving;

  // The two payload registers take a clock only in the cycle that loads them.
  assign send = request == acknowledge_sync[1] && payload_want != payload_sent;
  assign take = request_sync[1] != request_seen;

  lo_clock_gate send_gate (
    .clk    (ref_clk),
    .enable (!ref_rst_n || send),
    .gated  (send_clk)
  );

  lo_clock_gate take_gate (
    .clk    (div_clk),
    .enable (!div_rst_n || take),
    .gated  (take_clk)
  );

  // Once lo_dsm has acknowledged and nothing waits to be sent, the handshake's flops hold, and
  // request_seen cannot move again until request does.
  lo_clock_gate handshake_gate (
    .clk    (ref_clk),
    .enable (!ref_rst_n || send || setting_moving || request != acknowledge_sync[1]),
    .gated  (handshake_clk)
  );

  always_ff @(posedge handshake_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      setting_moving   <= 1'b0;
      request          <= 1'b0;
      acknowledge_sync <= '0;
    end else begin
      acknowledge_sync <= {acknowledge_sync[0], request_seen};
      if (send) begin
        setting_moving <= setting_want != setting_sent;
        request        <= ~request;
      end else if (request == acknowledge_sync[1]) begin
        setting_moving <= 1'b0;
      end
    end
  end

  always_ff @(posedge send_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      payload_sent <= {1'b1, 1'b1, lo_channel_pkg::channel_frac(4'd0)};
      setting_sent <= {1'b1, 1'b1, 4'd0};
    end else begin
      payload_sent <= payload_want;
      setting_sent <= setting_want;
    end

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      request_sync <= '0;
      request_seen <= 1'b0;
    end else begin
      request_sync <= {request_sync[0], request};
      request_seen <= request_sync[1];
    end
  end

  always_ff @(posedge take_clk or negedge div_rst_n)
    if (!div_rst_n) payload_div <= {1'b1, 1'b1, lo_channel_pkg::channel_frac(4'd0)};
    else            payload_div <= payload_sent;

  // DIVIDER EDGE COUNT
  // Each divider edge advances a Gray count, so a synchroniser sampling mid-change still
  // reads one of two neighbouring counts.
  assign div_count_next = div_count + 3'd1;

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      div_count <= '0;
      div_gray  <= '0;
    end else begin
      div_count <= div_count_next;
      div_gray  <= div_count_next ^ (div_count_next >> 1);
    end
  end

  lo_dsm dsm (
    .clk       (div_clk),
    .rst_n     (div_rst_n),
    .frac      (payload_div[19:0]),
    .dither_en (payload_div[21]),
    .hold      (payload_div[20]),
    .p         (p),
    .s         (s),
    .overload  (overload)
  );

endmodule
