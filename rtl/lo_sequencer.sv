// Start-up sequence, band steps on vwin and recovery from loss of lock.
module lo_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       restart,
  input  logic       vlow,          // synchronised
  input  logic       vhigh,         // synchronised
  output logic       tail_clear,    // the tail code returns to 15
  output logic       tail_start,
  output logic       tailing,
  input  logic       tail_done,
  input  logic       tail_override,
  output logic       search_start,
  output logic       searching,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic [3:0] search_band,
  output logic       trim_start,
  output logic       trimming,
  output logic       retrimming,    // the trim after a band step, on short counts
  input  logic       trim_done,
  input  logic       trim_fail,
  output logic       amp_check,     // one cycle at the end of TRIM
  output logic       lock_enable,
  input  logic       lock_seen,
  input  logic       band_override,
  input  logic [3:0] band_value,
  input  logic [4:0] code,          // trimmed or override
  output logic [3:0] band,
  output logic [4:0] icp,
  output logic       en,
  output logic       cal,
  output logic       force_mid,
  output logic       c1_hold,
  output logic       c1_pre,
  output logic       vwin_en,
  output logic       dsm_hold,
  output logic       locked,
  output logic       lost,          // one cycle when lock drops
  output logic       cal_fail
);

  typedef enum logic [2:0] {RESET, BIAS, TAIL, SEARCH, TRIM, CLOSE, ACQUIRE, LOCKED} state_t;

  // Times in reference cycles at 32 MHz
  // C1's precharge and vctrl's force go on through TAIL and SEARCH, so BIAS needs only the V/R
  // loop's 3 us and the oscillator's start.
  localparam logic [7:0] BIAS_CYCLES    = 8'd127;    // 4 us
  localparam logic [7:0] CLOSE_CYCLES   = 8'd31;     // 1 us
  localparam logic [8:0] HOLDOFF_CYCLES = 9'd319;    // 10 us
  localparam logic [5:0] PERSIST_CYCLES = 6'd63;     // 2 us

  state_t     state;
  state_t     state_next;
  logic [7:0] timer;
  logic [8:0] holdoff;
  logic       timers_awake;
  logic       timer_clk;
  logic [5:0] persist;
  logic [1:0] vwin_last;
  logic       watching;
  logic       vwin_persists;
  logic       step;
  logic       step_spent;
  logic       step_blocked;
  logic       may_search;
  logic       retry;         // the search follows a step
  logic       holding;       // a search after a step failed
  logic       retrim_next;
  logic [3:0] loop_band;
  logic       pump_next;
  logic [1:0] vwin_last_next;
  logic [5:0] persist_next;
  logic       step_spent_next;
  logic       retry_next;
  logic       holding_next;
  logic [3:0] loop_band_next;
  logic       lost_next;
  logic       cal_fail_next;
  logic       en_next;
  logic       cal_next;
  logic       force_mid_next;
  logic       c1_hold_next;
  logic       c1_pre_next;
  logic       vwin_en_next;
  logic [3:0] band_next;
  logic [4:0] icp_next;
  logic       dsm_hold_next;
  logic       locked_next;
  logic       lock_enable_next;
  logic [38:0] registers;
  logic [38:0] registers_next;
  logic       register_clk;

  // VWIN PERSISTENCE
  // vctrl swings through the window after the loop closes or the band moves, so the flags
  // are ignored during the hold-off and acted on only once one has stayed set for 2 us.
  assign watching      = (state == ACQUIRE || state == LOCKED) && holdoff == '0;
  assign vwin_persists = watching && (vlow ^ vhigh) && {vhigh, vlow} == vwin_last
                         && persist == PERSIST_CYCLES;

  always_comb begin
    vwin_last_next = {vhigh, vlow};
    persist_next   = persist;
    if (!watching || !(vlow ^ vhigh) || {vhigh, vlow} != vwin_last || step)
      persist_next = '0;
    else if (persist != PERSIST_CYCLES)
      persist_next = persist + 6'd1;
  end

  // BAND MOVES
  // A step that cannot move the band is never taken, so a band at either end of the range, a
  // band override or a hold after a failed search leaves the loop where it is. A step trims the
  // new band again on 256-cycle counts, which keeps the relock within the cold-start time.
  assign step_blocked = band_override || holding || (vhigh && loop_band == 4'd0)
                        || (vlow && loop_band == 4'd15);
  assign may_search   = !band_override && !holding;

  // NEXT STATE
  always_comb begin
    state_next = state;
    step       = 1'b0;
    case (state)
      RESET:   if (enable) state_next = BIAS;
      BIAS:    if (timer == '0) state_next = TAIL;
      TAIL: begin
        if ((tail_done || tail_override) && band_override)
          state_next = TRIM;
        else if (tail_done || tail_override)
          state_next = SEARCH;
      end
      SEARCH:  if (search_done || band_override) state_next = TRIM;
      TRIM:    if (trim_done) state_next = CLOSE;
      CLOSE:   if (timer == '0) state_next = ACQUIRE;
      ACQUIRE: begin
        if (vwin_persists && step_spent && may_search)
          state_next = SEARCH;
        else if (vwin_persists && !step_spent && !step_blocked) begin
          step       = 1'b1;
          state_next = TRIM;
        end else if (lock_seen)
          state_next = LOCKED;
      end
      LOCKED: begin
        if (!lock_seen && step_spent && may_search)
          state_next = SEARCH;
        else if (!lock_seen)
          state_next = ACQUIRE;
      end
      default: state_next = RESET;
    endcase
    if (!enable || restart) begin
      state_next = RESET;
      step       = 1'b0;
    end
  end

  assign retrim_next = state_next == TRIM && (step || retrimming);

  // TIMERS
  // Both timers load only as the state changes and then count down to zero, so their clock stops
  // while the state holds and both are at zero.
  assign timers_awake = !rst_n || state_next != state || timer != '0 || holdoff != '0;

  lo_clock_gate timer_gate (
    .clk    (clk),
    .enable (timers_awake),
    .gated  (timer_clk)
  );

  always_ff @(posedge timer_clk or negedge rst_n) begin
    if (!rst_n) begin
      timer   <= '0;
      holdoff <= '0;
    end else begin
      if (state_next == BIAS && state != BIAS)
        timer <= BIAS_CYCLES;
      else if (state_next == CLOSE && state != CLOSE)
        timer <= CLOSE_CYCLES;
      else if (timer != '0)
        timer <= timer - 8'd1;

      if (state_next == ACQUIRE && state == CLOSE)
        holdoff <= HOLDOFF_CYCLES;
      else if (holdoff != '0)
        holdoff <= holdoff - 9'd1;
    end
  end

  // STATE
  always_comb begin
    lost_next = state == LOCKED && state_next != LOCKED && enable && !restart;

    step_spent_next = step_spent;
    if (state_next == RESET || state_next == SEARCH)
      step_spent_next = 1'b0;
    else if (step)
      step_spent_next = 1'b1;

    retry_next = retry;
    if (state_next == RESET)
      retry_next = 1'b0;
    else if (state_next == SEARCH && state != SEARCH)
      retry_next = step_spent;

    holding_next = holding;
    if (state_next == RESET)
      holding_next = 1'b0;
    else if (state == SEARCH && search_done && search_fail && retry)
      holding_next = 1'b1;

    // The band follows an override, so clearing the override keeps the band in use. vhigh
    // means vctrl is high and the oscillator slow, so the band with less capacitance (one
    // lower) is taken.
    loop_band_next = loop_band;
    if (band_override)
      loop_band_next = band_value;
    else if (state == SEARCH && search_done)
      loop_band_next = search_band;
    else if (step && vhigh && loop_band != 4'd0)
      loop_band_next = loop_band - 4'd1;
    else if (step && vlow && loop_band != 4'd15)
      loop_band_next = loop_band + 4'd1;

    cal_fail_next = cal_fail;
    if (state_next == RESET)
      cal_fail_next = 1'b0;
    else if ((state == SEARCH && search_done && search_fail && !band_override)
             || (state == TRIM && trim_done && trim_fail))
      cal_fail_next = 1'b1;
  end

  // CONTROL OUTPUTS
  // The pump is off while vctrl is forced, and comes on at the same edge as the forces are
  // released. C1 is precharged to vmid during the trim after a step, because it still holds the
  // railed voltage that caused the step. The tail ramp runs on band 8, where the search starts, whatever band
  // a restart left, and the band goes to 8 at the edge where a search starts rather than a cycle late.
  assign pump_next = state_next == CLOSE || state_next == ACQUIRE || state_next == LOCKED;

  always_comb begin
    en_next          = state_next != RESET;
    cal_next         = state_next == BIAS || state_next == TAIL || state_next == SEARCH || state_next == TRIM;
    force_mid_next   = state_next == BIAS || state_next == TAIL || state_next == SEARCH;
    c1_hold_next     = state_next == TRIM;
    c1_pre_next      = state_next == BIAS || state_next == TAIL || state_next == SEARCH || retrim_next;
    vwin_en_next     = state_next != RESET;
    band_next        = band_override ? band_value
                       : state_next == TAIL || search_start ? 4'd8 : state == SEARCH ? search_band : loop_band;
    icp_next         = pump_next ? code : 5'd0;
    dsm_hold_next    = !pump_next;
    locked_next      = state_next == LOCKED;
    lock_enable_next = state_next == ACQUIRE || state_next == LOCKED;
  end

  // REGISTERS
  // Every register here takes its clock only in a cycle where some next value differs from the
  // present one, so the sequencer is still while LOCKED and its inputs hold.
  assign registers      = {state, vwin_last, persist, step_spent, retry, holding, retrimming, loop_band,
                           lost, cal_fail, en, cal, force_mid, c1_hold, c1_pre, vwin_en, band, icp, dsm_hold,
                           locked, lock_enable};
  assign registers_next = {state_next, vwin_last_next, persist_next, step_spent_next, retry_next,
                           holding_next, retrim_next, loop_band_next, lost_next, cal_fail_next, en_next,
                           cal_next, force_mid_next, c1_hold_next, c1_pre_next, vwin_en_next, band_next,
                           icp_next, dsm_hold_next, locked_next, lock_enable_next};

  lo_clock_gate register_gate (
    .clk    (clk),
    .enable (!rst_n || registers_next != registers),
    .gated  (register_clk)
  );

  always_ff @(posedge register_clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= RESET;
      vwin_last   <= '0;
      persist     <= '0;
      step_spent  <= 1'b0;
      retry       <= 1'b0;
      holding     <= 1'b0;
      retrimming  <= 1'b0;
      loop_band   <= 4'd8;
      lost        <= 1'b0;
      cal_fail    <= 1'b0;
      en          <= 1'b0;
      cal         <= 1'b0;
      force_mid   <= 1'b0;
      c1_hold     <= 1'b0;
      c1_pre      <= 1'b0;
      vwin_en     <= 1'b0;
      band        <= 4'd8;
      icp         <= 5'd0;
      dsm_hold    <= 1'b1;
      locked      <= 1'b0;
      lock_enable <= 1'b0;
    end else begin
      state       <= state_next;
      vwin_last   <= vwin_last_next;
      persist     <= persist_next;
      step_spent  <= step_spent_next;
      retry       <= retry_next;
      holding     <= holding_next;
      retrimming  <= retrim_next;
      loop_band   <= loop_band_next;
      lost        <= lost_next;
      cal_fail    <= cal_fail_next;
      en          <= en_next;
      cal         <= cal_next;
      force_mid   <= force_mid_next;
      c1_hold     <= c1_hold_next;
      c1_pre      <= c1_pre_next;
      vwin_en     <= vwin_en_next;
      band        <= band_next;
      icp         <= icp_next;
      dsm_hold    <= dsm_hold_next;
      locked      <= locked_next;
      lock_enable <= lock_enable_next;
    end
  end

  // TAIL, SEARCH AND TRIM
  // The starts come from the next state, so the trim forces vlo at the same edge as force_mid
  // is released and vctrl never floats.
  assign tail_clear   = state_next == RESET;
  assign tail_start   = state_next == TAIL && state != TAIL;
  assign tailing      = state == TAIL;
  assign search_start = state_next == SEARCH && state != SEARCH;
  assign trim_start   = state_next == TRIM && state != TRIM;
  assign searching    = state == SEARCH;
  assign trimming     = state == TRIM;
  assign amp_check    = state == TRIM && trim_done;

endmodule
