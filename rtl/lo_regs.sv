// Register port for control, channel, overrides and status.
module lo_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        reg_write,
  input  logic [2:0]  reg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0] reg_wdata,      // bits 15:6 are never stored
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [15:0] reg_rdata,
  output logic        enable,
  output logic        dither_en,
  output logic        restart,        // one cycle
  output logic [3:0]  channel,
  output logic        band_override,
  output logic [3:0]  band_value,
  output logic        code_override,
  output logic [4:0]  code_value,
  output logic        tail_override,
  output logic [3:0]  tail_value,
  output logic        tx_valid,
  input  logic        channel_pending,  // channel, dither or hold not yet in lo_dsm
  input  logic        locked,
  input  logic        lost_event,
  input  logic        cal_fail,
  input  logic        overload,
  input  logic        vlow,
  input  logic        vhigh,
  input  logic [3:0]  band,
  input  logic [4:0]  code,
  input  logic [3:0]  tail,
  input  logic        amp_ok,
  input  logic        amp_low,
  input  logic        amp_raised,
  input  logic        amp_lost_event
);

  localparam logic [2:0] CTRL    = 3'd0;
  localparam logic [2:0] CHANNEL = 3'd1;
  localparam logic [2:0] BAND    = 3'd2;
  localparam logic [2:0] ICP     = 3'd3;
  localparam logic [2:0] STATUS  = 3'd4;
  localparam logic [2:0] TAIL    = 3'd5;
  localparam logic [2:0] STATUS2 = 3'd6;

  logic lost;
  logic amp_lost;
  logic err;
  logic bad_channel;
  logic bad_code;
  logic bad_tail;
  logic refused;
  logic tx_flag;
  logic tx_en;
  logic tx_allowed;
  logic tx_abort;
  logic bad_ctrl;
  logic awake;
  logic register_clk;

  // TRANSMIT GATING
  // tx_flag is the stored tx_en. An exit from LOCKED or a vwin flag takes tx_en and tx_valid low
  // and err high through logic in the same cycle, and the registers follow at the next edge.
  assign tx_allowed = locked && !cal_fail && !code_override && !band_override && !tail_override
                      && !vlow && !vhigh;
  assign tx_abort   = tx_flag && !tx_allowed;
  assign tx_en      = tx_flag && tx_allowed;
  assign tx_valid   = tx_en && !channel_pending;

  // WRITE CHECKS
  assign bad_channel = reg_wdata[3:0] > 4'd9;
  assign bad_code    = reg_wdata[4:0] == 5'd0;
  assign bad_tail    = reg_wdata[4] && reg_wdata[3:0] == 4'd0;    // no swing at code 0
  assign bad_ctrl    = (reg_wdata[3] && (!tx_allowed || !reg_wdata[0] || reg_wdata[2]))
                       || (tx_flag && reg_wdata[1] != dither_en);

  always_comb begin
    case (reg_addr)
      STATUS,
      STATUS2: refused = 1'b0;
      CTRL:    refused = bad_ctrl;
      CHANNEL: refused = bad_channel || tx_flag;
      ICP:     refused = bad_code || tx_flag;
      BAND:    refused = tx_flag;
      TAIL:    refused = bad_tail || tx_flag;
      default: refused = 1'b1;
    endcase
  end

  // CLOCK GATE
  // Outside a write, a restart pulse, a transmit abort and the two loss events, every register
  // holds.
  assign awake = !rst_n || reg_write || restart || tx_abort || lost_event || amp_lost_event;

  lo_clock_gate clock_gate (
    .clk    (clk),
    .enable (awake),
    .gated  (register_clk)
  );

  // REGISTERS
  always_ff @(posedge register_clk or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b0;
      dither_en     <= 1'b1;
      restart       <= 1'b0;
      channel       <= 4'd0;
      band_override <= 1'b0;
      band_value    <= 4'd8;
      code_override <= 1'b0;
      code_value    <= 5'd16;
      tail_override <= 1'b0;
      tail_value    <= 4'd15;
      tx_flag       <= 1'b0;
      lost          <= 1'b0;
      amp_lost      <= 1'b0;
      err           <= 1'b0;
    end else begin
      restart <= 1'b0;

      if (reg_write && !refused) begin
        case (reg_addr)
          CTRL: begin
            enable    <= reg_wdata[0];
            dither_en <= reg_wdata[1];
            restart   <= reg_wdata[2];
            tx_flag   <= reg_wdata[3];
          end
          CHANNEL: channel <= reg_wdata[3:0];
          BAND: begin
            band_override <= reg_wdata[4];
            band_value    <= reg_wdata[3:0];
          end
          ICP: begin
            code_override <= reg_wdata[5];
            code_value    <= reg_wdata[4:0];
          end
          TAIL: begin
            tail_override <= reg_wdata[4];
            tail_value    <= reg_wdata[3:0];
          end
          default: ;
        endcase
      end

      if (tx_abort)
        tx_flag <= 1'b0;

      // A new loss wins over a clear in the same cycle.
      if (lost_event)
        lost <= 1'b1;
      else if (reg_write && reg_addr == STATUS && reg_wdata[1])
        lost <= 1'b0;

      if (amp_lost_event)
        amp_lost <= 1'b1;
      else if (reg_write && reg_addr == STATUS2 && reg_wdata[1])
        amp_lost <= 1'b0;

      if ((reg_write && refused) || tx_abort)
        err <= 1'b1;
      else if (reg_write && reg_addr == STATUS && reg_wdata[3])
        err <= 1'b0;
    end
  end

  // READ
  always_comb begin
    case (reg_addr)
      CTRL:    reg_rdata = {11'd0, tx_valid, tx_en, 1'b0, dither_en, enable};
      CHANNEL: reg_rdata = {12'd0, channel};
      BAND:    reg_rdata = {11'd0, band_override, band_value};
      ICP:     reg_rdata = {10'd0, code_override, code_value};
      STATUS:  reg_rdata = {code, band, vhigh, vlow, overload, err || tx_abort, cal_fail, lost, locked};
      TAIL:    reg_rdata = {3'd0, amp_ok, tail, 3'd0, tail_override, tail_value};
      STATUS2: reg_rdata = {13'd0, amp_raised, amp_lost, amp_low};
      default: reg_rdata = 16'd0;
    endcase
  end

endmodule
