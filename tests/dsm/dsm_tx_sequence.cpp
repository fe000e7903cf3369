#include <cstdio>
#include <cstdlib>
#include <string>

#include "Vlo_dsm_tx.h"
#include "verilated.h"

// Writes N = 2P + S after each div_clk edge from reset, one a line, with the fraction offset
// applied through the pre-emphasis from the divider edge STEP_EDGE on (edge 0 is the first).
int main(int argc, char** argv) {
  if (argc != 7) {
    std::fprintf(stderr, "usage: %s CHANNEL DITHER CYCLES PATH OFFSET STEP_EDGE\n", argv[0]);
    return 2;
  }
  const int channel = std::atoi(argv[1]);
  const int dither = std::atoi(argv[2]);
  const int cycles = std::atoi(argv[3]);
  const int offset = std::atoi(argv[5]);
  const int step_edge = std::atoi(argv[6]);
  if (channel < 0 || channel > 9 || (dither != 0 && dither != 1) || cycles < 1 || offset < -4096 ||
      offset > 4095 || step_edge < 0) {
    std::fprintf(stderr, "channel 0..9, dither 0 or 1, at least one cycle, offset -4096..4095 and a "
                         "step edge from 0\n");
    return 2;
  }

  VerilatedContext context;
  Vlo_dsm_tx top{&context};
  top.channel = channel;
  top.dither_en = dither;
  top.offset = 0;
  top.clk = 0;
  top.rst_n = 1;
  top.eval();
  top.rst_n = 0;
  top.eval();
  top.rst_n = 1;
  top.eval();

  FILE* file = std::fopen(argv[4], "w");
  if (!file) {
    std::fprintf(stderr, "cannot write %s\n", argv[4]);
    return 1;
  }
  std::fprintf(file, "%d\n", 2 * int(top.p) + int(top.s));
  bool overload = false;
  for (int n = 0; n < cycles; ++n) {
    top.offset = (n >= step_edge ? offset : 0) & 0x1fff;
    top.clk = 0;
    top.eval();
    top.clk = 1;
    top.eval();
    overload |= top.overload != 0;
    std::fprintf(file, "%d\n", 2 * int(top.p) + int(top.s));
  }
  std::fclose(file);
  top.final();
  if (overload) {
    std::fprintf(stderr, "overload asserted\n");
    return 1;
  }
  return 0;
}
