#include <cstdio>
#include <cstdlib>
#include <vector>

#include "Vlo_fsk_bench.h"
#include "verilated.h"

static int signed13(unsigned value) { return int((value & 0x1FFF) ^ 0x1000) - 0x1000; }

// Runs lo_tx into lo_dsm on one clock. Each bit of BITS goes on tx_data just after the strobe
// before it, as a driver clocked by tx_strobe would. One line a cycle: strobe, sample, shaped,
// offset and N = 2P + S.
int main(int argc, char** argv) {
  if (argc != 5) {
    std::fprintf(stderr, "usage: %s CHANNEL BITS TAIL_CYCLES PATH\n", argv[0]);
    return 2;
  }
  const int channel = std::atoi(argv[1]);
  const int tail = std::atoi(argv[3]);
  if (channel < 0 || channel > 9 || tail < 0) {
    std::fprintf(stderr, "channel 0..9 and a tail of zero or more cycles\n");
    return 2;
  }
  std::vector<int> bits;
  FILE* input = std::fopen(argv[2], "r");
  if (!input) {
    std::fprintf(stderr, "cannot read %s\n", argv[2]);
    return 1;
  }
  int bit;
  while (std::fscanf(input, "%d", &bit) == 1) {
    if (bit != 0 && bit != 1) {
      std::fprintf(stderr, "bit %d is neither 0 nor 1\n", bit);
      return 1;
    }
    bits.push_back(bit);
  }
  const bool clean = std::feof(input);
  std::fclose(input);
  if (!clean || bits.empty()) {
    std::fprintf(stderr, "%s is not a list of bits\n", argv[2]);
    return 1;
  }

  VerilatedContext context;
  Vlo_fsk_bench top{&context};
  top.channel = channel;
  top.run = 0;
  top.tx_data = bits[0];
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
  std::fprintf(file, "strobe sample shaped offset n\n");
  top.run = 1;
  size_t next = 1;
  int left = -1;
  bool overload = false;
  while (left != 0) {
    top.clk = 0;
    top.eval();
    const bool strobe = top.tx_strobe;
    top.clk = 1;
    top.eval();
    if (strobe) {
      if (next < bits.size())
        top.tx_data = bits[next];
      else if (left < 0)
        left = tail + 1;
      ++next;
    }
    if (left > 0)
      --left;
    overload |= top.overload != 0;
    std::fprintf(file, "%d %d %d %d %d\n", int(strobe), int(top.sample), signed13(top.shaped), signed13(top.offset),
                 2 * int(top.p) + int(top.s));
  }
  std::fclose(file);
  top.final();
  if (overload) {
    std::fprintf(stderr, "overload asserted\n");
    return 1;
  }
  return 0;
}
