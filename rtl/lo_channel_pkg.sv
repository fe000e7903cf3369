// Channel number to modulator fraction for the ten MICS channels.
package lo_channel_pkg;

  localparam int FRAC_BITS = 20;

  // Fraction of 2^20 for 402.15 + 0.3 k MHz from a 32 MHz reference with an integer ratio of 12.
  // Channels 10 to 15 return the channel 0 value to keep the modulator in range.
  function automatic logic [FRAC_BITS-1:0] channel_frac(input logic [3:0] channel);
    case (channel)
      4'd0:    return 20'd594739;  // 402.15 MHz
      4'd1:    return 20'd604570;  // 402.45 MHz
      4'd2:    return 20'd614400;  // 402.75 MHz
      4'd3:    return 20'd624230;  // 403.05 MHz
      4'd4:    return 20'd634061;  // 403.35 MHz
      4'd5:    return 20'd643891;  // 403.65 MHz
      4'd6:    return 20'd653722;  // 403.95 MHz
      4'd7:    return 20'd663552;  // 404.25 MHz
      4'd8:    return 20'd673382;  // 404.55 MHz
      4'd9:    return 20'd683213;  // 404.85 MHz
      default: return 20'd594739;
    endcase
  endfunction

endpackage
