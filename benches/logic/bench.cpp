// Closed-loop testbench of byte_top around an event model of the byte's lanes
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <memory>
#include <string>
#include <vector>

#include "Vbyte_top.h"
#include "case_file.h"
#include "verilated.h"

namespace {

constexpr int BITS = 8;
constexpr int PERIOD = 127;
constexpr int64_t CLK_HALF_PS = 5000;      // controller clock, 100 MHz
constexpr int64_t RXCLK_HALF_PS = 4000;    // byte divider output, 125 MHz
constexpr int64_t BURST_LATENCY_PS = 20000;
constexpr int64_t CYCLE_LIMIT = 60000000;

// Register map
constexpr int REG_CONTROL = 0x00, REG_STATUS = 0x01, REG_VREF_START = 0x02, REG_TIMEOUT = 0x04,
              REG_SCAN_BIT = 0x05, REG_STROBE = 0x08, REG_VREF = 0x09, REG_TRIM_DQS = 0x0a,
              REG_TRAINING_FLAGS = 0x0b, REG_BIT = 0x10, REG_TRIM = 0x18, REG_THRESHOLD_OFFSET = 0x03;

// Random draws: xoshiro256** and a table of the inverse normal distribution
struct Random {
    uint64_t s[4];
    explicit Random(uint64_t seed) {
        for (auto &word : s) {
            seed += 0x9e3779b97f4a7c15ULL;
            uint64_t z = seed;
            z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
            z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
            word = z ^ (z >> 31);
        }
    }
    static uint64_t rotl(uint64_t x, int k) { return (x << k) | (x >> (64 - k)); }
    uint64_t next() {
        uint64_t result = rotl(s[1] * 5, 7) * 9;
        uint64_t t = s[1] << 17;
        s[2] ^= s[0];
        s[3] ^= s[1];
        s[1] ^= s[2];
        s[0] ^= s[3];
        s[2] ^= t;
        s[3] = rotl(s[3], 45);
        return result;
    }
};

double inverse_normal(double p) {
    // Acklam's rational approximation, about 1e-9 relative
    static const double a[] = {-3.969683028665376e+01, 2.209460984245205e+02, -2.759285104469687e+02,
                               1.383577518672690e+02, -3.066479806614716e+01, 2.506628277459239e+00};
    static const double b[] = {-5.447609879822406e+01, 1.615858368580409e+02, -1.556989798598866e+02,
                               6.680131188771972e+01, -1.328068155288572e+01};
    static const double c[] = {-7.784894002430293e-03, -3.223964580411365e-01, -2.400758277161838e+00,
                               -2.549732539343734e+00, 4.374664141464968e+00, 2.938163982698783e+00};
    static const double d[] = {7.784695709041462e-03, 3.224671290700398e-01, 2.445134137142996e+00,
                               3.754408661907416e+00};
    if (p < 0.02425) {
        double q = std::sqrt(-2 * std::log(p));
        return (((((c[0] * q + c[1]) * q + c[2]) * q + c[3]) * q + c[4]) * q + c[5]) /
               ((((d[0] * q + d[1]) * q + d[2]) * q + d[3]) * q + 1);
    }
    if (p > 1 - 0.02425)
        return -inverse_normal(1 - p);
    double q = p - 0.5, r = q * q;
    return (((((a[0] * r + a[1]) * r + a[2]) * r + a[3]) * r + a[4]) * r + a[5]) * q /
           (((((b[0] * r + b[1]) * r + b[2]) * r + b[3]) * r + b[4]) * r + 1);
}

// The table reaches 4.9 sigma, beyond every rate the bench resolves
constexpr int NORMAL_BITS = 20;
std::vector<float> normal_table() {
    std::vector<float> table(1u << NORMAL_BITS);
    for (size_t i = 0; i < table.size(); ++i)
        table[i] = static_cast<float>(inverse_normal((i + 0.5) / table.size()));
    return table;
}

std::array<int, PERIOD> prbs7() {
    std::array<int, PERIOD> bits{};
    unsigned state = 0x7f;
    for (int k = 0; k < PERIOD; ++k) {
        bits[k] = (state >> 6) & 1;
        unsigned feedback = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | feedback) & 0x7f;
    }
    return bits;
}



template <typename T>
uint64_t lane_field(const T &port, int low, int width) {
    uint64_t value = 0;
    for (int i = 0; i < width; ++i) {
        int bit = low + i;
        uint64_t word;
        if constexpr (sizeof(T) <= 8)
            word = static_cast<uint64_t>(port) >> bit;
        else
            word = port[bit / 32] >> (bit % 32);
        value |= (word & 1) << i;
    }
    return value;
}

int gray_to_binary(int gray) {
    int value = 0;
    for (; gray; gray >>= 1)
        value ^= gray;
    return value;
}

// Lane codes seen on the ports, -1 where a port pattern is not a legal code
struct Codes {
    int strobe = 0, vref = 0, trim_dqs = 0, cal_dq = 0, cal_dqs = 0, div_rst = 0;
    std::array<int, BITS> deskew{}, duty{}, trim_even{}, trim_odd{};
    bool operator==(const Codes &) const = default;
};

int delay_code(int even_gray, int odd_gray, int thermometer) {
    int even = gray_to_binary(even_gray), odd = gray_to_binary(odd_gray), weight = 0;
    for (int i = 0; i < 8; ++i) {
        bool on = (thermometer >> i) & 1;
        if (on && weight != i)
            return -1;
        if (on)
            weight = i + 1;
    }
    if (even == odd)
        return weight == 8 ? -1 : 16 * even + weight;
    if (even == odd + 1)
        return weight == 0 ? -1 : 8 * (2 * odd + 1) + 8 - weight;
    return -1;
}

class Bench {
public:
    Bench(const Case &c, const std::vector<float> &normal) : c_(c), normal_(normal), random_(c.seed) {
        top_ = std::make_unique<Vbyte_top>();
        pattern_ = prbs7();
        one_level_ = 0;
        for (double v : c.pulse_v)
            one_level_ += v;
        one_level_ *= c.pulse_step_ps / c.ui_ps;
    }

    int vref_start() const {
        double middle = one_level_ / 2 / c_.gain;
        int best = 0;
        for (int i = 0; i < 128; ++i)
            if (std::fabs(c_.vref_taps_v[i] - middle) < std::fabs(c_.vref_taps_v[best] - middle))
                best = i;
        return best;
    }

    void reset() {
        top_->rst_n = 0;
        top_->rxclk = 0;
        top_->clk = 0;
        top_->reg_write = 0;
        top_->dqs_level = 0;
        top_->eval();
        cycles(4);
        top_->rst_n = 1;
        cycles(4);
    }

    void write(int address, int data) {
        top_->reg_address = address;
        top_->reg_write_data = data;
        top_->reg_write = 1;
        cycles(1);
        top_->reg_write = 0;
        cycles(1);
    }

    int read(int address) {
        top_->reg_address = address;
        cycles(2);
        return top_->reg_read_data;
    }

    // Run until the sequence ends or the cycle limit; false when it never ends
    bool run_until_done() {
        int64_t start = clk_cycles_;
        cycles(8);
        while (!top_->training_done && !top_->training_error) {
            if (clk_cycles_ - start > CYCLE_LIMIT)
                return false;
            cycles(64);
        }
        // Codes walk to their final values one step a cycle
        cycles(400);
        return true;
    }

    bool run_scan(std::vector<int> &errors) {
        errors.assign(64 * 128, -1);
        scan_ = &errors;
        write(REG_CONTROL, 0x2 | (c_.channel == "long" ? 0x4 : 0));
        int64_t start = clk_cycles_;
        cycles(8);
        while ((read(REG_STATUS) & 7) == 7) {
            if (clk_cycles_ - start > CYCLE_LIMIT * 4)
                return false;
            cycles(1024);
        }
        scan_ = nullptr;
        return true;
    }

    void cycles(int64_t count) {
        int64_t target = clk_cycles_ + count;
        while (clk_cycles_ < target)
            advance();
    }

    Vbyte_top &top() { return *top_; }
    const Codes &codes() const { return codes_; }
    int rule_violations() const { return rule_violations_; }
    int64_t bursts() const { return bursts_; }

    // Noise-free decisions at the applied codes form one PRBS7 stream for every listed bit
    bool inside_true_window(int bit) {
        prepare(codes_);
        std::array<int, 2 * PERIOD> stream{};
        for (int n = 0; n < 2 * PERIOD; ++n) {
            const Slicer &s = slicer_[bit][n & 1];
            stream[n] = s.stuck >= 0 ? s.stuck : s.level[n % PERIOD] > s.threshold;
        }
        for (int shift = 0; shift < PERIOD; ++shift) {
            bool match = true;
            for (int n = 0; n < 2 * PERIOD && match; ++n)
                match = stream[n] == pattern_[(n + shift) % PERIOD];
            if (match)
                return true;
        }
        if (std::getenv("LOGIC_BENCH_VERBOSE")) {
            const Slicer &s = slicer_[bit][0];
            std::printf("  bit %d strobe %d deskew %d vref %d threshold %.4f levels", bit, codes_.strobe,
                        codes_.deskew[bit], codes_.vref, s.threshold);
            for (int m = 0; m < 8; ++m)
                std::printf(" %.3f", s.level[m]);
            std::printf("\n");
        }
        return false;
    }

private:
    struct Slicer {
        std::array<float, PERIOD> level{}, sigma{};
        double threshold = 0;
        int stuck = -1;
    };

    double pulse(double t) const {
        double position = (t - c_.pulse_t0_ps) / c_.pulse_step_ps;
        if (position < 0 || position >= c_.pulse_v.size() - 1)
            return 0;
        size_t index = static_cast<size_t>(position);
        double fraction = position - index;
        return c_.pulse_v[index] * (1 - fraction) + c_.pulse_v[index + 1] * fraction;
    }

    double normal() { return normal_[random_.next() >> (64 - NORMAL_BITS)]; }

    // Slicer input levels and spreads for every PRBS7 position at these codes
    void prepare(const Codes &codes) {
        int first = static_cast<int>(std::floor((c_.pulse_t0_ps - 2000) / c_.ui_ps)) - 2;
        int last = static_cast<int>(std::ceil((c_.pulse_t0_ps + c_.pulse_step_ps * c_.pulse_v.size()) / c_.ui_ps)) + 2;
        for (int b = 0; b < BITS; ++b)
            for (int edge = 0; edge < 2; ++edge) {
                Slicer &s = slicer_[b][edge];
                const auto &strobe = edge ? c_.strobe_odd_ps : c_.strobe_even_ps;
                const auto &deskew = edge ? c_.deskew_odd_ps : c_.deskew_even_ps;
                const auto &shift = edge ? c_.dqs_shift_odd_ps : c_.dqs_shift_even_ps;
                double phi = strobe[codes.strobe] + deskew[codes.deskew[b]] + shift[codes.trim_dqs] -
                             c_.dq_delay_ps - c_.skew_ps[b];
                if (edge)
                    phi += (codes.duty[b] - 8) * c_.duty_step_ps + c_.duty_error_ps[b];
                int trim = edge ? codes.trim_odd[b] : codes.trim_even[b];
                double offset_mv = (edge ? c_.offset_odd_mv : c_.offset_even_mv)[b];
                double threshold_mv = offset_mv + (trim - 16) * c_.slicer_trim_step_mv;
                s.stuck = (edge ? c_.stuck_odd : c_.stuck_even)[b];
                if (codes.cal_dq) {
                    s.threshold = threshold_mv * 1e-3;
                    s.level.fill(0);
                    s.sigma.fill(static_cast<float>(c_.slicer_noise_mv * 1e-3));
                    continue;
                }
                s.threshold = c_.gain * c_.vref_taps_v[codes.vref] + threshold_mv * 1e-3;
                for (int m = 0; m < PERIOD; ++m) {
                    double level = 0, slope = 0;
                    if (!c_.dead[b])
                        for (int r = first; r <= last; ++r) {
                            if (!pattern_[((m - r) % PERIOD + PERIOD) % PERIOD])
                                continue;
                            double t = phi + r * c_.ui_ps;
                            level += pulse(t);
                            slope += (pulse(t + 1) - pulse(t - 1)) / 2;
                        }
                    double noise = c_.slicer_noise_mv * 1e-3, spread = slope * c_.rj_ps;
                    s.level[m] = static_cast<float>(level);
                    s.sigma[m] = static_cast<float>(std::sqrt(noise * noise + spread * spread));
                }
            }
    }

    int decide(int bit, int64_t n) {
        const Slicer &s = slicer_[bit][n & 1];
        if (s.stuck >= 0)
            return s.stuck;
        int m = static_cast<int>(n % PERIOD);
        return s.level[m] + s.sigma[m] * normal() > s.threshold;
    }

    Codes read_codes() {
        Codes k;
        auto &t = *top_;
        k.strobe = delay_code(lane_field(t.strobe_e, 0, 5), lane_field(t.strobe_o, 0, 4), lane_field(t.strobe_f, 0, 8));
        k.vref = lane_field(t.vref, 0, 7);
        k.trim_dqs = lane_field(t.trim_s, 0, 5);
        k.cal_dq = lane_field(t.cal_dq, 0, 1);
        k.cal_dqs = lane_field(t.cal_dqs, 0, 1);
        k.div_rst = lane_field(t.div_rst, 0, 1);
        for (int b = 0; b < BITS; ++b) {
            k.deskew[b] = delay_code(lane_field(t.deskew_e, 3 * b, 3), lane_field(t.deskew_o, 2 * b, 2),
                                     lane_field(t.deskew_f, 8 * b, 8));
            k.duty[b] = lane_field(t.duty, 4 * b, 4);
            k.trim_even[b] = lane_field(t.trim_e, 5 * b, 5);
            k.trim_odd[b] = lane_field(t.trim_o, 5 * b, 5);
            // Shared ports must agree on every lane
            if (delay_code(lane_field(t.strobe_e, 5 * b, 5), lane_field(t.strobe_o, 4 * b, 4),
                           lane_field(t.strobe_f, 8 * b, 8)) != k.strobe ||
                int(lane_field(t.vref, 7 * b, 7)) != k.vref || int(lane_field(t.trim_s, 5 * b, 5)) != k.trim_dqs ||
                int(lane_field(t.cal_dq, b, 1)) != k.cal_dq || int(lane_field(t.cal_dqs, b, 1)) != k.cal_dqs ||
                int(lane_field(t.div_rst, b, 1)) != k.div_rst)
                k.strobe = -1;
        }
        return k;
    }

    // A code moves at most one step, only while the strobe is idle, and every port pattern is legal
    void check_codes() {
        Codes now = read_codes();
        if (now == codes_)
            return;
        if (clk_cycles_ <= 1) {
            codes_ = now;
            return;
        }
        auto step = [&](int a, int b) { return a < 0 || b < 0 || std::abs(a - b) > 1; };
        bool bad = strobe_running_ || step(now.strobe, codes_.strobe) || step(now.vref, codes_.vref) ||
                   step(now.trim_dqs, codes_.trim_dqs);
        for (int b = 0; b < BITS; ++b)
            bad = bad || step(now.deskew[b], codes_.deskew[b]) || step(now.duty[b], codes_.duty[b]) ||
                  step(now.trim_even[b], codes_.trim_even[b]) || step(now.trim_odd[b], codes_.trim_odd[b]);
        if (bad && rule_violations_++ < 3)
            std::printf("  code rule broken at %lld ps (strobe %d -> %d, running %d)\n",
                        static_cast<long long>(time_), codes_.strobe, now.strobe, strobe_running_);
        codes_ = now;
    }

    // Next clock edge of either clock
    void advance() {
        auto &t = *top_;
        bool strobe_allowed = !c_.dqs_dead && !codes_.div_rst && !codes_.cal_dqs;
        if (!strobe_running_ && burst_seen_ && strobe_allowed && time_ >= burst_start_) {
            strobe_running_ = true;
            prepare(codes_);
            ++bursts_;
            next_rx_ = time_ + RXCLK_HALF_PS;
            for (auto &lane : handed_)
                lane.fill(0);
        }

        if (strobe_running_ && next_rx_ < next_clk_) {
            time_ = next_rx_;
            next_rx_ += RXCLK_HALF_PS;
            // The demux hands each group of eight bits to rxclk half a cycle (four strobe periods) after the
            // group completes, and a group still inside when the strobe stops is lost. The first edges of a
            // burst hand over the idle line's zeros.
            uint64_t rxd = 0;
            for (int b = 0; b < BITS; ++b)
                for (int i = 0; i < 8; ++i) {
                    rxd |= static_cast<uint64_t>(handed_[b][i]) << (8 * b + i);
                    handed_[b][i] = decide(b, ui_ + i);
                }
            ui_ += 8;
            t.rxd = rxd;
            t.rxclk = !t.rxclk;
            t.eval();
            // The burst ends with a whole rxclk cycle once the request has dropped
            if (!t.rxclk && !burst_seen_)
                strobe_running_ = false;
            return;
        }

        time_ = next_clk_;
        next_clk_ += CLK_HALF_PS;
        if (!t.clk) {
            // With cal_dqs the receiver's inputs are tied to vref, so a dead strobe does not matter here
            if (codes_.cal_dqs)
                t.dqs_level = c_.dqs_noise_mv * normal() > c_.dqs_offset_mv + (codes_.trim_dqs - 16) * c_.dqs_trim_step_mv;
            else
                t.dqs_level = strobe_running_ ? (random_.next() >> 63) : 0;
        }
        t.clk = !t.clk;
        t.eval();
        if (t.clk) {
            ++clk_cycles_;
            check_codes();
            if (t.burst_request && !burst_seen_) {
                burst_seen_ = true;
                burst_start_ = time_ + BURST_LATENCY_PS;
            } else if (!t.burst_request) {
                burst_seen_ = false;
            }
            if (scan_ && t.scan_valid)
                (*scan_)[t.scan_deskew * 128 + t.scan_vref] = t.scan_errors;
        }
    }

    const Case &c_;
    const std::vector<float> &normal_;
    Random random_;
    std::unique_ptr<Vbyte_top> top_;
    std::array<int, PERIOD> pattern_{};
    double one_level_ = 0;
    std::array<std::array<Slicer, 2>, BITS> slicer_{};
    std::array<std::array<int, 8>, BITS> handed_{};
    Codes codes_{};
    int64_t time_ = 0, next_clk_ = CLK_HALF_PS, next_rx_ = 0, burst_start_ = 0, ui_ = 0, clk_cycles_ = 0;
    bool strobe_running_ = false, burst_seen_ = false;
    int rule_violations_ = 0;
    int64_t bursts_ = 0;
    std::vector<int> *scan_ = nullptr;
};

struct Outcome {
    int mismatches = 0;
    int marginal_skipped = 0;
    std::string notes;
    std::map<std::string, std::vector<int>> trained;
};

Outcome run_case(const Case &c, const std::vector<float> &normal, bool scan) {
    Outcome out;
    Bench bench(c, normal);
    bench.reset();

    // Values out of range are refused, flagged and never used
    bench.write(REG_VREF_START, 200);
    bench.write(REG_TIMEOUT, 0);
    bench.write(REG_THRESHOLD_OFFSET, 0);
    if (!((bench.read(REG_STATUS) >> 9) & 1) || bench.read(REG_VREF_START) != 32 || bench.read(REG_TIMEOUT) == 0 ||
        bench.read(REG_THRESHOLD_OFFSET) != 2) {
        ++out.mismatches;
        out.notes += " bad_register_value_taken";
    }
    bench.write(REG_CONTROL, 0x8);
    bench.write(REG_VREF_START, bench.vref_start());
    bench.write(REG_CONTROL, 0x1 | (c.channel == "long" ? 0x4 : 0));
    if (!bench.run_until_done()) {
        out.mismatches = 1;
        out.notes = " sequence never ended";
        return out;
    }

    // Trained codes and flags from the register port
    std::map<std::string, std::vector<int>> got;
    int status = bench.read(REG_STATUS);
    int training_flags = bench.read(REG_TRAINING_FLAGS);
    int trim_dqs = bench.read(REG_TRIM_DQS);
    got["expect_strobe"] = {bench.read(REG_STROBE)};
    got["expect_vref"] = {bench.read(REG_VREF)};
    got["expect_trim_dqs"] = {trim_dqs & 31};
    got["expect_trim_dqs_flag"] = {(trim_dqs >> 5) & 3};
    got["expect_timing_error"] = {training_flags & 1};
    got["expect_fallback"] = {(training_flags >> 1) & 1};
    got["expect_vref_error"] = {(training_flags >> 2) & 1};
    got["expect_timeout"] = {(status >> 7) & 1};
    const char *per_bit[] = {"expect_deskew", "expect_duty", "expect_dead", "expect_clipped", "expect_edge",
                             "expect_phase", "expect_duty_clipped", "expect_trim_even", "expect_trim_even_flag",
                             "expect_trim_odd", "expect_trim_odd_flag"};
    for (const char *name : per_bit)
        got[name].assign(BITS, 0);
    for (int b = 0; b < BITS; ++b) {
        int word = bench.read(REG_BIT + b), trims = bench.read(REG_TRIM + b);
        got["expect_deskew"][b] = word & 63;
        got["expect_duty"][b] = (word >> 6) & 15;
        got["expect_dead"][b] = (word >> 10) & 1;
        got["expect_clipped"][b] = (word >> 11) & 1;
        got["expect_edge"][b] = (word >> 12) & 1;
        got["expect_phase"][b] = (word >> 13) & 1;
        got["expect_duty_clipped"][b] = (word >> 14) & 1;
        got["expect_trim_even"][b] = trims & 31;
        got["expect_trim_even_flag"][b] = (trims >> 5) & 3;
        got["expect_trim_odd"][b] = (trims >> 8) & 31;
        got["expect_trim_odd_flag"][b] = (trims >> 13) & 3;
    }

    auto is_marginal = [&](const std::string &name, int index, bool array) {
        std::string bare = name.substr(7);
        std::string suffix = array ? "[" + std::to_string(index) + "]" : "";
        for (const auto &m : c.marginal)
            if (m == name + suffix || m == bare + suffix)
                return true;
        return false;
    };
    for (const auto &[name, expected] : c.expect) {
        bool code = name == "expect_strobe" || name == "expect_vref" || name == "expect_deskew" ||
                    name == "expect_duty" || name == "expect_trim_even" || name == "expect_trim_odd" ||
                    name == "expect_trim_dqs";
        for (size_t i = 0; i < expected.size(); ++i) {
            int value = got[name][i], want = expected[i];
            // Deskew is set against the byte centre, which may itself be a step off, so the bit's own
            // sampling position (strobe + deskew) is compared unless either side is at an end of the range
            if (name == "expect_deskew" && value > 0 && value < 63 && want > 0 && want < 63) {
                value += got["expect_strobe"][0];
                want += c.expect.at("expect_strobe")[0];
            }
            bool wrong = code ? std::abs(value - want) > 1 : value != want;
            if (!wrong)
                continue;
            if (is_marginal(name, static_cast<int>(i), expected.size() > 1)) {
                ++out.marginal_skipped;
                continue;
            }
            ++out.mismatches;
            out.notes += " " + name.substr(7) + (expected.size() > 1 ? "[" + std::to_string(i) + "]" : "") + "=" +
                         std::to_string(got[name][i]) + "/" + std::to_string(expected[i]);
        }
    }

    // Sampling points of the trained byte must lie inside every working bit's true window
    if (!got["expect_timing_error"][0] && !got["expect_timeout"][0])
        for (int b = 0; b < BITS; ++b) {
            bool stuck = c.stuck_even[b] >= 0 || c.stuck_odd[b] >= 0;
            if (got["expect_dead"][b] || got["expect_phase"][b] || got["expect_clipped"][b] ||
                got["expect_duty_clipped"][b] || stuck || c.dead[b])
                continue;
            if (!bench.inside_true_window(b)) {
                ++out.mismatches;
                out.notes += " bit" + std::to_string(b) + "_outside_window";
            }
        }

    // After a time-out every code on the lane ports is back at its reset value, but for the DQS receiver's trim
    if (got["expect_timeout"][0]) {
        const Codes &k = bench.codes();
        bool reset = k.strobe == 0 && k.trim_dqs == got["expect_trim_dqs"][0];
        for (int b = 0; b < BITS; ++b)
            reset = reset && k.deskew[b] == 32 && k.duty[b] == 8 && k.trim_even[b] == 16 && k.trim_odd[b] == 16;
        if (!reset) {
            ++out.mismatches;
            out.notes += " codes_not_reset_after_timeout";
        }
    }

    if (bench.rule_violations()) {
        out.mismatches += bench.rule_violations();
        out.notes += " code_rule_violations=" + std::to_string(bench.rule_violations());
    }

    // Eye scan where the model is decisive: open reads at most one error
    if (scan && c.has_scan && !got["expect_timing_error"][0]) {
        std::vector<int> errors;
        bench.write(REG_SCAN_BIT, c.scan_bit);
        if (!bench.run_scan(errors)) {
            ++out.mismatches;
            out.notes += " scan_never_ended";
        } else {
            int wrong = 0;
            for (size_t i = 0; i < errors.size(); ++i) {
                if (c.scan[i] < 0)
                    continue;
                if (errors[i] < 0 || (c.scan[i] == 0 && errors[i] > 1) || (c.scan[i] == 1 && errors[i] <= 1)) {
                    ++wrong;
                    if (std::getenv("LOGIC_BENCH_VERBOSE"))
                        std::printf("  scan point deskew %zu vref %zu reads %d errors, expected %s\n", i / 128,
                                    i % 128, errors[i], c.scan[i] ? "closed" : "open");
                }
            }
            if (wrong) {
                out.mismatches += wrong;
                out.notes += " scan_points_wrong=" + std::to_string(wrong);
            }
        }
    }
    out.notes += " bursts=" + std::to_string(bench.bursts());
    out.trained = got;
    if (std::getenv("LOGIC_BENCH_VERBOSE")) {
        std::printf("  offset used %d\n", (training_flags >> 6) & 63);
        for (const auto &[name, values] : got) {
            std::printf("  %s", name.c_str() + 7);
            for (int v : values)
                std::printf(" %d", v);
            std::printf("\n");
        }
    }
    return out;
}

// Codes that the logic trained, for the transistor lane (bit 0 of the byte)
bool write_codes(const std::string &path, const std::map<std::string, std::vector<int>> &trained) {
    std::FILE *file = std::fopen(path.c_str(), "w");
    if (!file) {
        std::fprintf(stderr, "error: cannot write %s\n", path.c_str());
        return false;
    }
    std::fprintf(file, "# codes trained by the logic, bit 0 of the byte; written by benches/logic/bench.cpp\n");
    for (const char *name : {"strobe", "deskew", "duty", "trim_even", "trim_odd", "trim_dqs", "vref",
                             "timing_error", "timeout", "fallback"}) {
        auto found = trained.find(std::string("expect_") + name);
        if (found == trained.end() || found->second.empty()) {
            std::fprintf(stderr, "error: the logic gave no %s\n", name);
            std::fclose(file);
            return false;
        }
        std::fprintf(file, "%s = %d\n", name, found->second[0]);
    }
    return std::fclose(file) == 0;
}

}  // namespace

int main(int argc, char **argv) {
    Verilated::commandArgs(argc, argv);
    std::vector<std::string> paths;
    std::string codes_path;
    std::vector<std::string> scanned;
    bool single = false, scan_listed = false;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        if (arg == "--single")
            single = true;
        else if (arg == "--codes" && i + 1 < argc)
            codes_path = argv[++i];
        else if (arg == "--scan" && i + 1 < argc) {
            scan_listed = true;
            scanned.push_back(argv[++i]);
        } else if (arg[0] != '+')
            paths.push_back(arg);
    }
    if (paths.empty()) {
        std::fprintf(stderr, "usage: bench [--single] [--codes FILE] [--scan CASE]... CASEFILE...\n");
        return 2;
    }

    std::vector<Case> cases;
    try {
        for (const auto &path : paths)
            cases.push_back(read_case(path));
    } catch (const CaseError &error) {
        std::fprintf(stderr, "error: %s\n", error.what());
        return 2;
    }

    const auto normal = normal_table();
    std::map<std::string, std::vector<int>> trained_last;
    int failures = 0, mismatches = 0;
    for (const auto &c : cases) {
        // Without --scan every case with a map runs its eye scan
        bool scan = !scan_listed || std::find(scanned.begin(), scanned.end(), c.name) != scanned.end();
        Outcome out = run_case(c, normal, scan);
        trained_last = out.trained;
        mismatches += out.mismatches;
        failures += out.mismatches > 0;
        std::printf("case %s: %s mismatches %d marginal %d%s\n", c.name.c_str(), out.mismatches ? "FAIL" : "pass",
                    out.mismatches, out.marginal_skipped, out.notes.c_str());
        std::fflush(stdout);
    }
    if (single) {
        std::printf("code_mismatches = %d\n", mismatches);
        if (!codes_path.empty() && !write_codes(codes_path, trained_last))
            return 2;
    } else {
        std::printf("failures = %d\n", failures);
        std::printf("cases = %zu\n", cases.size());
    }
    return 0;
}
