#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdint>
#include <cstdio>
#include <string>
#include <vector>

#include "Vlo_dsm_bench.h"
#include "verilated.h"

namespace {

constexpr int kCycles = 1 << 17;
constexpr int kFractionBits = 21;                 // datapath LSB is 2^-21
constexpr int64_t kOne = int64_t(1) << kFractionBits;
constexpr double kReference = 32e6;
constexpr double kMeanLimit = 2e-5;               // |sum of NTF e| <= 2 over the run, so 2 / 2^17 plus dither
constexpr double kNtfLimitDb = 1.5;

int passed = 0;
int failed = 0;

void check(bool ok, const std::string& name, const std::string& detail) {
  if (ok) {
    ++passed;
  } else {
    ++failed;
    std::printf("FAIL %s: %s\n", name.c_str(), detail.c_str());
  }
}

int64_t sign_extend(uint32_t value, int bits) {
  const uint32_t sign = uint32_t(1) << (bits - 1);
  return int64_t(int32_t((value ^ sign) - sign));
}

struct Bench {
  VerilatedContext context;
  Vlo_dsm_bench top{&context};

  void settle() { top.eval(); }

  void reset() {
    top.clk = 0;
    top.hold = 0;
    top.rst_n = 1;
    settle();
    top.rst_n = 0;
    settle();
    top.rst_n = 1;
    settle();
  }

  // One div_clk period; returns the quantizer input sampled before the edge.
  int64_t cycle(int64_t* x_before) {
    top.clk = 0;
    settle();
    *x_before = sign_extend(top.x, 26);
    const int64_t v = sign_extend(top.quantizer_in, 26);
    top.clk = 1;
    settle();
    return v;
  }

  int output_level() const { return 2 * int(top.p) + int(top.s) - 12; }
};

// SPECTRUM
void fft(std::vector<std::complex<double>>& data) {
  const size_t n = data.size();
  for (size_t i = 1, j = 0; i < n; ++i) {
    size_t bit = n >> 1;
    for (; j & bit; bit >>= 1) j ^= bit;
    j ^= bit;
    if (i < j) std::swap(data[i], data[j]);
  }
  for (size_t length = 2; length <= n; length <<= 1) {
    const double angle = -2.0 * M_PI / double(length);
    const std::complex<double> step(std::cos(angle), std::sin(angle));
    for (size_t start = 0; start < n; start += length) {
      std::complex<double> twiddle(1.0, 0.0);
      for (size_t k = 0; k < length / 2; ++k) {
        const std::complex<double> a = data[start + k];
        const std::complex<double> b = data[start + k + length / 2] * twiddle;
        data[start + k] = a + b;
        data[start + k + length / 2] = a - b;
        twiddle *= step;
      }
    }
  }
}

// Power of the shaped error in [low, high) of fs against var(e) |1 - z^-1|^6 over the same bins, in dB.
double ntf_band_error_db(const std::vector<double>& shaped, double error_variance, double low, double high) {
  const size_t n = shaped.size();
  std::vector<std::complex<double>> spectrum(n);
  double window_power = 0.0;
  for (size_t i = 0; i < n; ++i) {
    const double phase = 2.0 * M_PI * double(i) / double(n);
    const double window = 0.35875 - 0.48829 * std::cos(phase) + 0.14128 * std::cos(2 * phase)
                          - 0.01168 * std::cos(3 * phase);  // Blackman-Harris, -92 dB sidelobes
    spectrum[i] = shaped[i] * window;
    window_power += window * window;
  }
  fft(spectrum);

  double measured = 0.0;
  double predicted = 0.0;
  for (size_t k = size_t(std::ceil(low * n)); k < size_t(high * n); ++k) {
    measured += std::norm(spectrum[k]) / window_power;
    predicted += error_variance * std::pow(2.0 * std::sin(M_PI * double(k) / double(n)), 6);
  }
  return 10.0 * std::log10(measured / predicted);
}

struct Result {
  double mean_error = 0.0;
  int low = 0;
  int high = 0;
  double band_low_db = 0.0;
  double band_high_db = 0.0;
};

Result run_channel(Bench& bench, int channel, std::vector<int>* levels_out) {
  const std::string tag = "channel " + std::to_string(channel);
  bench.top.channel = channel;
  bench.top.dither_en = 1;
  bench.reset();
  const int64_t frac = bench.top.frac;

  std::vector<int> y(kCycles);
  std::vector<int64_t> x(kCycles), v(kCycles);
  bool overload = false;
  bool ports_valid = true;
  for (int n = 0; n < kCycles; ++n) {
    v[n] = bench.cycle(&x[n]);
    y[n] = bench.output_level();
    overload |= bench.top.overload != 0;
    ports_valid &= bench.top.p >= 4 && bench.top.p <= 8 && bench.top.s <= 1;
  }

  // INPUT AND DITHER
  int64_t dither_sum = 0;
  bool dither_ok = true;
  for (int n = 0; n < kCycles; ++n) {
    const int64_t dither = x[n] - 2 * frac;
    dither_ok &= dither == 1 || dither == -1;
    dither_sum += dither;
  }
  check(dither_ok && std::llabs(dither_sum) < kCycles / 100, tag + " dither",
        "input is not 2 frac +- 1, or dither sum " + std::to_string(dither_sum));

  // MEAN
  // The sum of (1 - z^-1)^3 e telescopes to e[N-1] - 2 e[N-2] + e[N-3], so the mean is exact once that is removed.
  std::vector<int64_t> e(kCycles);
  for (int n = 0; n < kCycles; ++n) e[n] = int64_t(y[n]) * kOne - v[n];
  int64_t sum_y = 0, sum_x = 0;
  for (int n = 0; n < kCycles; ++n) {
    sum_y += y[n];
    sum_x += x[n];
  }
  const int64_t tail = e[kCycles - 1] - 2 * e[kCycles - 2] + e[kCycles - 3];
  Result result;
  result.mean_error = double(sum_y) / kCycles - double(frac) / double(1 << 20);
  check(std::fabs(result.mean_error) <= kMeanLimit && sum_y * kOne - sum_x == tail, tag + " mean",
        "mean error " + std::to_string(result.mean_error) + ", exact residue "
            + std::to_string(sum_y * kOne - sum_x - tail));

  // RANGE AND OVERLOAD
  result.low = *std::min_element(y.begin(), y.end());
  result.high = *std::max_element(y.begin(), y.end());
  check(ports_valid && result.low == -3 && result.high == 4, tag + " range",
        "y from " + std::to_string(result.low) + " to " + std::to_string(result.high));
  check(!overload, tag + " overload", "overload asserted");

  // NTF RECURRENCE
  int bad_step = -1;
  for (int n = 0; n < kCycles && bad_step < 0; ++n) {
    auto past = [&](int k) { return n - k >= 0 ? e[n - k] : int64_t(0); };
    const int64_t shaped = e[n] - 3 * past(1) + 3 * past(2) - past(3);
    if (int64_t(y[n]) * kOne - x[n] != shaped || std::llabs(e[n]) > kOne / 2) bad_step = n;
  }
  check(bad_step < 0, tag + " recurrence",
        "y - x differs from (1 - z^-1)^3 e at cycle " + std::to_string(bad_step));

  // NTF SPECTRUM
  std::vector<double> shaped(kCycles);
  double error_mean = 0.0, error_square = 0.0;
  for (int n = 0; n < kCycles; ++n) {
    shaped[n] = double(int64_t(y[n]) * kOne - x[n]) / double(kOne);
    const double error = double(e[n]) / double(kOne);
    error_mean += error;
    error_square += error * error;
  }
  error_mean /= kCycles;
  const double error_variance = error_square / kCycles - error_mean * error_mean;
  result.band_low_db = ntf_band_error_db(shaped, error_variance, 1.0 / 128, 1.0 / 64);
  result.band_high_db = ntf_band_error_db(shaped, error_variance, 1.0 / 32, 1.0 / 16);
  check(std::fabs(result.band_low_db) <= kNtfLimitDb && std::fabs(result.band_high_db) <= kNtfLimitDb,
        tag + " ntf",
        "band power off (1 - z^-1)^3 by " + std::to_string(result.band_low_db) + " and "
            + std::to_string(result.band_high_db) + " dB");

  if (levels_out) *levels_out = y;
  return result;
}

void check_table(Bench& bench) {
  double worst_hz = 0.0;
  bool exact = true;
  for (int channel = 0; channel < 10; ++channel) {
    bench.top.channel = channel;
    bench.settle();
    const double wanted = 0.5671875 + 0.009375 * channel;
    exact &= int64_t(bench.top.frac) == std::llround(wanted * double(1 << 20));
    const double frequency = kReference * (12.0 + double(bench.top.frac) / double(1 << 20));
    worst_hz = std::max(worst_hz, std::fabs(frequency - (402.15e6 + 0.3e6 * channel)));
  }
  check(exact && worst_hz < 20.0, "channel table",
        "fraction not rounded from 0.5671875 + 0.009375 k, or worst error " + std::to_string(worst_hz) + " Hz");
}

void check_reset_and_hold(Bench& bench) {
  bench.top.channel = 5;
  bench.top.dither_en = 0;
  bench.reset();
  check(bench.top.p == 6 && bench.top.s == 0 && bench.top.overload == 0
            && bench.top.quantizer_in == bench.top.x,
        "reset", "state after reset is not N = 12 with empty integrators");

  int64_t x = 0;
  for (int n = 0; n < 100; ++n) bench.cycle(&x);
  bench.top.hold = 1;
  const int64_t frozen = bench.cycle(&x);
  bool held = true;
  for (int n = 0; n < 32; ++n) {
    held &= bench.cycle(&x) == frozen && bench.top.p == 6 && bench.top.s == 0;
  }
  bench.top.hold = 0;
  held &= bench.cycle(&x) == frozen;
  check(held, "hold", "hold did not force N = 12 and freeze the integrators");
}

}  // namespace

int main(int argc, char** argv) {
  const std::string sequence_path = argc > 1 ? argv[1] : "build/dsm/y_ch5.txt";
  Bench bench;

  check_table(bench);
  check_reset_and_hold(bench);

  Result results[3];
  const int channels[3] = {0, 5, 9};
  std::vector<int> sequence;
  for (int i = 0; i < 3; ++i) {
    results[i] = run_channel(bench, channels[i], channels[i] == 5 ? &sequence : nullptr);
  }

  FILE* file = std::fopen(sequence_path.c_str(), "w");
  check(file != nullptr, "sequence file", "cannot write " + sequence_path);
  if (file) {
    for (int level : sequence) std::fprintf(file, "%d\n", level);
    std::fclose(file);
  }

  std::printf("lo_dsm %d cycles: mean error %.2e %.2e %.2e (channels 0 5 9), y %+d..%+d, "
              "NTF bands %+.2f %+.2f dB, %s\n",
              kCycles, results[0].mean_error, results[1].mean_error, results[2].mean_error,
              std::min({results[0].low, results[1].low, results[2].low}),
              std::max({results[0].high, results[1].high, results[2].high}),
              std::max({results[0].band_low_db, results[1].band_low_db, results[2].band_low_db},
                       [](double a, double b) { return std::fabs(a) < std::fabs(b); }),
              std::max({results[0].band_high_db, results[1].band_high_db, results[2].band_high_db},
                       [](double a, double b) { return std::fabs(a) < std::fabs(b); }),
              sequence_path.c_str());
  std::printf("%d passed, %d failed\n", passed, failed);
  bench.top.final();
  return failed == 0 ? 0 : 1;
}
