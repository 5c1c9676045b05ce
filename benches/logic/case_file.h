// Logic case file reader
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

struct CaseError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Case {
    std::string name;
    std::string channel;
    unsigned long long seed = 0;
    double ui_ps = 0, gain = 0;
    std::vector<double> vref_taps_v, offset_even_mv, offset_odd_mv;
    double slicer_trim_step_mv = 0, slicer_noise_mv = 0;
    std::vector<int> stuck_even, stuck_odd;
    double dqs_offset_mv = 0, dqs_trim_step_mv = 0, dqs_noise_mv = 0;
    bool dqs_dead = false;
    std::vector<double> dqs_shift_even_ps, dqs_shift_odd_ps, strobe_even_ps, strobe_odd_ps;
    std::vector<double> deskew_even_ps, deskew_odd_ps;
    double duty_step_ps = 0, dq_delay_ps = 0;
    std::vector<double> skew_ps, duty_error_ps;
    std::vector<int> dead;
    double rj_ps = 0, pulse_t0_ps = 0, pulse_step_ps = 0;
    std::vector<double> pulse_v;

    // Expected outcome
    std::map<std::string, std::vector<int>> expect;
    std::vector<std::string> marginal;
    bool has_scan = false;
    int scan_bit = 0;
    std::vector<int> scan;
};

Case read_case(const std::string &path);
