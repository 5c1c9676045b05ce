// Logic case file reader
#include "case_file.h"

#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

namespace {

struct Field {
    const char *name;
    int count;  // 0: one or more, -1: any number
    bool required;
};

const Field fields[] = {
    {"case", 1, true}, {"channel", 1, true}, {"seed", 1, true}, {"ui_ps", 1, true}, {"gain", 1, true},
    {"vref_taps_v", 128, true}, {"offset_even_mv", 8, true}, {"offset_odd_mv", 8, true},
    {"slicer_trim_step_mv", 1, true}, {"slicer_noise_mv", 1, true}, {"stuck_even", 8, true},
    {"stuck_odd", 8, true}, {"dqs_offset_mv", 1, true}, {"dqs_trim_step_mv", 1, true},
    {"dqs_noise_mv", 1, true}, {"dqs_dead", 1, true}, {"dqs_shift_even_ps", 32, true},
    {"dqs_shift_odd_ps", 32, true}, {"strobe_even_ps", 256, true}, {"strobe_odd_ps", 256, true},
    {"deskew_even_ps", 64, true}, {"deskew_odd_ps", 64, true}, {"duty_step_ps", 1, true},
    {"dq_delay_ps", 1, true}, {"skew_ps", 8, true}, {"duty_error_ps", 8, true}, {"dead", 8, true},
    {"rj_ps", 1, true}, {"pulse_t0_ps", 1, true}, {"pulse_step_ps", 1, true}, {"pulse_v", 0, true},
    {"expect_trim_even", 8, true}, {"expect_trim_odd", 8, true}, {"expect_trim_even_flag", 8, true},
    {"expect_trim_odd_flag", 8, true}, {"expect_trim_dqs", 1, true}, {"expect_trim_dqs_flag", 1, true},
    {"expect_strobe", 1, true}, {"expect_vref", 1, true}, {"expect_deskew", 8, true},
    {"expect_duty", 8, true}, {"expect_dead", 8, true}, {"expect_clipped", 8, true},
    {"expect_edge", 8, true}, {"expect_phase", 8, true}, {"expect_duty_clipped", 8, true},
    {"expect_timing_error", 1, true}, {"expect_fallback", 1, true}, {"expect_vref_error", 1, true},
    {"expect_timeout", 1, true}, {"marginal", -1, true}, {"expect_scan_bit", 1, false},
    {"expect_scan", 64 * 128, false},
};

double number(const std::string &where, const std::string &text) {
    size_t used = 0;
    double value;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception &) {
        throw CaseError(where + ": '" + text + "' is not a number");
    }
    if (used != text.size() || !std::isfinite(value))
        throw CaseError(where + ": '" + text + "' is not a number");
    return value;
}

long long integer(const std::string &where, const std::string &text) {
    double value = number(where, text);
    if (value != std::floor(value))
        throw CaseError(where + ": '" + text + "' is not an integer");
    return static_cast<long long>(value);
}

std::vector<double> numbers(const std::string &where, const std::vector<std::string> &words) {
    std::vector<double> values;
    for (const auto &word : words)
        values.push_back(number(where, word));
    return values;
}

std::vector<int> integers(const std::string &where, const std::vector<std::string> &words, long long low,
                          long long high) {
    std::vector<int> values;
    for (const auto &word : words) {
        long long value = integer(where, word);
        if (value < low || value > high)
            throw CaseError(where + ": " + word + " is outside " + std::to_string(low) + ".." +
                            std::to_string(high));
        values.push_back(static_cast<int>(value));
    }
    return values;
}

}  // namespace

Case read_case(const std::string &path) {
    std::ifstream file(path);
    if (!file)
        throw CaseError(path + ": cannot open");

    std::map<std::string, std::vector<std::string>> raw;
    std::map<std::string, int> line_of;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        std::string name;
        if (!(words >> name))
            continue;
        std::string where = path + ":" + std::to_string(line_number);
        const Field *field = nullptr;
        for (const auto &f : fields)
            if (name == f.name)
                field = &f;
        if (!field)
            throw CaseError(where + ": unknown name '" + name + "'");
        if (raw.count(name))
            throw CaseError(where + ": '" + name + "' given twice");
        std::vector<std::string> values;
        for (std::string word; words >> word;)
            values.push_back(word);
        if ((field->count > 0 && static_cast<int>(values.size()) != field->count) ||
            (field->count == 0 && values.empty()))
            throw CaseError(where + ": '" + name + "' has " + std::to_string(values.size()) + " values");
        raw[name] = values;
        line_of[name] = line_number;
    }
    for (const auto &f : fields)
        if (f.required && !raw.count(f.name))
            throw CaseError(path + ": missing '" + f.name + "'");
    if (raw.count("expect_scan") != raw.count("expect_scan_bit"))
        throw CaseError(path + ": expect_scan and expect_scan_bit come together");

    auto at = [&](const std::string &name) { return path + ":" + std::to_string(line_of[name]); };
    auto one = [&](const std::string &name) { return number(at(name), raw[name][0]); };
    auto list = [&](const std::string &name) { return numbers(at(name), raw[name]); };

    Case c;
    c.name = raw["case"][0];
    c.channel = raw["channel"][0];
    if (c.channel != "long" && c.channel != "short")
        throw CaseError(at("channel") + ": channel must be long or short");
    c.seed = static_cast<unsigned long long>(integer(at("seed"), raw["seed"][0]));
    c.ui_ps = one("ui_ps");
    c.gain = one("gain");
    c.vref_taps_v = list("vref_taps_v");
    c.offset_even_mv = list("offset_even_mv");
    c.offset_odd_mv = list("offset_odd_mv");
    c.slicer_trim_step_mv = one("slicer_trim_step_mv");
    c.slicer_noise_mv = one("slicer_noise_mv");
    c.stuck_even = integers(at("stuck_even"), raw["stuck_even"], -1, 1);
    c.stuck_odd = integers(at("stuck_odd"), raw["stuck_odd"], -1, 1);
    c.dqs_offset_mv = one("dqs_offset_mv");
    c.dqs_trim_step_mv = one("dqs_trim_step_mv");
    c.dqs_noise_mv = one("dqs_noise_mv");
    c.dqs_dead = integers(at("dqs_dead"), raw["dqs_dead"], 0, 1)[0];
    c.dqs_shift_even_ps = list("dqs_shift_even_ps");
    c.dqs_shift_odd_ps = list("dqs_shift_odd_ps");
    c.strobe_even_ps = list("strobe_even_ps");
    c.strobe_odd_ps = list("strobe_odd_ps");
    c.deskew_even_ps = list("deskew_even_ps");
    c.deskew_odd_ps = list("deskew_odd_ps");
    c.duty_step_ps = one("duty_step_ps");
    c.dq_delay_ps = one("dq_delay_ps");
    c.skew_ps = list("skew_ps");
    c.duty_error_ps = list("duty_error_ps");
    c.dead = integers(at("dead"), raw["dead"], 0, 1);
    c.rj_ps = one("rj_ps");
    c.pulse_t0_ps = one("pulse_t0_ps");
    c.pulse_step_ps = one("pulse_step_ps");
    c.pulse_v = list("pulse_v");
    if (c.ui_ps <= 0 || c.pulse_step_ps <= 0 || c.pulse_v.size() < 2 || c.rj_ps < 0 || c.slicer_noise_mv < 0 ||
        c.dqs_noise_mv < 0)
        throw CaseError(path + ": ui_ps and pulse_step_ps must be positive, noise and jitter not negative");

    // Expected codes and flags
    const std::map<std::string, std::pair<int, int>> ranges = {
        {"expect_trim_even", {0, 31}}, {"expect_trim_odd", {0, 31}}, {"expect_trim_even_flag", {0, 2}},
        {"expect_trim_odd_flag", {0, 2}}, {"expect_trim_dqs", {0, 31}}, {"expect_trim_dqs_flag", {0, 2}},
        {"expect_strobe", {0, 255}}, {"expect_vref", {0, 127}}, {"expect_deskew", {0, 63}},
        {"expect_duty", {0, 15}}, {"expect_dead", {0, 1}}, {"expect_clipped", {0, 1}}, {"expect_edge", {0, 1}},
        {"expect_phase", {0, 1}}, {"expect_duty_clipped", {0, 1}}, {"expect_timing_error", {0, 1}},
        {"expect_fallback", {0, 1}}, {"expect_vref_error", {0, 1}}, {"expect_timeout", {0, 1}},
    };
    for (const auto &[name, range] : ranges)
        c.expect[name] = integers(at(name), raw[name], range.first, range.second);
    c.marginal = raw["marginal"];
    if (raw.count("expect_scan")) {
        c.has_scan = true;
        c.scan_bit = integers(at("expect_scan_bit"), raw["expect_scan_bit"], 0, 7)[0];
        c.scan = integers(at("expect_scan"), raw["expect_scan"], -1, 1);
    }
    return c;
}
