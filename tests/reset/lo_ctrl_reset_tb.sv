`timescale 1ns / 1ps

module lo_ctrl_reset_tb;

  localparam int RUN_CYCLES = 2000;       // reference cycles after reset

  logic        ref_clk = 1'b0;
  logic        pre_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        reg_write = 1'b0;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        vlow = 1'b0;
  logic        vhigh = 1'b0;
  logic        amp_ok = 1'b0;
  logic        tx_data = 1'b0;

  logic [15:0] reg_rdata;
  logic        en, cal, force_lo, force_mid, force_hi, c1_hold, c1_pre, vwin_en, s, locked, cal_fail;
  logic        tx_strobe, tx_valid;
  logic [3:0]  band, tail, p;
  logic [4:0]  icp;

  logic [29:0]  port_bad;                 // ever unknown, port bits other than reg_rdata
  logic [127:0] read_bad;                 // ever unknown, reg_rdata at each address
  int           unknown;
  int           samples;

  lo_ctrl dut (.*);

  // CLOCKS
  // Reference 32 MHz, prescaler near 201 MHz, divider near 31.9 MHz and not in phase
  always #15.625 ref_clk = ~ref_clk;
  always #2.49 pre_clk = ~pre_clk;
  initial begin
    #7.3;
    forever #15.68 div_clk = ~div_clk;
  end

  task automatic sample;
    logic [29:0] ports;
    ports = {en, cal, band, icp, tail, force_lo, force_mid, force_hi, c1_hold, c1_pre, vwin_en, p, s,
             locked, cal_fail, tx_strobe, tx_valid};
    for (int i = 0; i < 30; i++)
      if (ports[i] === 1'bx || ports[i] === 1'bz)
        port_bad[i] = 1'b1;
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #1;
      for (int i = 0; i < 16; i++)
        if (reg_rdata[i] === 1'bx || reg_rdata[i] === 1'bz)
          read_bad[16 * address + i] = 1'b1;
    end
    reg_addr = 3'd0;
    samples++;
  endtask

  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  initial begin
    port_bad = '0;
    read_bad = '0;
    samples  = 0;

    // RESET HELD WITH CLOCKS RUNNING
    repeat (20) @(posedge ref_clk);
    @(negedge ref_clk);
    sample();

    // RELEASE AND IDLE
    rst_n = 1'b1;
    repeat (10) @(posedge ref_clk);
    @(negedge ref_clk);
    sample();

    // CHANNEL, ENABLE AND A RUN
    // The detector stays high, so the tail ramp runs all 16 codes before the search.
    amp_ok = 1'b1;
    write_register(3'd1, 16'd4);
    write_register(3'd0, 16'h0003);
    for (int cycle = 0; cycle < RUN_CYCLES; cycle += 250) begin
      repeat (250) @(posedge ref_clk);
      @(negedge ref_clk);
      sample();
    end

    // RESET AGAIN IN THE MIDDLE OF A SEARCH
    rst_n = 1'b0;
    #3;
    sample();
    rst_n = 1'b1;
    repeat (10) @(posedge ref_clk);
    @(negedge ref_clk);
    sample();

    unknown = 0;
    for (int i = 0; i < 30; i++)
      unknown += int'(port_bad[i]);
    for (int i = 0; i < 128; i++)
      unknown += int'(read_bad[i]);
    if (samples != 12)
      $fatal(1, "reset test took %0d samples, expected 12", samples);
    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
