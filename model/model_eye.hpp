#pragma once

#include "channel.hpp"
#include "eye.hpp"

#include <cstdint>
#include <vector>

namespace robslip {

constexpr double model_eye_step_s = 1e-12;

// slicer input of a lane from its pulse and crosstalk, sampled on a fixed grid
Waveform superposition(const SlicerInput& input, const BitStream& stream, double from, double to,
                       double step);

struct ModelEye {
    EyeResult eye;
    double from = 0.0;
    double to = 0.0;
    double sample_offset_ui = 0.0;
    double sample_offset_rise_ui = 0.0;
    double sample_offset_fall_ui = 0.0;
};

// two PRBS7 periods after 16 UI of the same sequence, sampling instants at the given code
ModelEye model_eye(const Parameters& parameters, const SlicerInput& input, const ClockPath& path,
                   int code, double shift_s);

struct CodeRun {
    int low = 0;
    int high = 0;
    bool complete = false;
    int width() const { return high - low + 1; }
    int centre() const { return (low + high) / 2; }
};

constexpr int failing_code = -1;

// for each code, the rotation of the repeated training word that both slicers see, or failing_code;
// the word is sent with its first bit at the given framing, and near the crossings the framing decides
// which edge meets which transition
std::vector<int> passing_codes(const Parameters& parameters, const SlicerInput& input,
                               const ClockPath& path, std::uint16_t training_word, int framing, double shift_s,
                               double extra_offset_v = 0.0);

// a run is a range of passing codes with one rotation, as the logic's deskew forms it
std::vector<CodeRun> code_runs(const std::vector<int>& rotations);

// lowest complete run within 2 codes of the widest; a run at an end only when no complete one comes close
bool chosen_run(const std::vector<CodeRun>& runs, CodeRun& chosen);

}
