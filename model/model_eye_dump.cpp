#include "channel.hpp"
#include "command_line.hpp"
#include "model_eye.hpp"
#include "parameters.hpp"
#include "prbs.hpp"

#include <cmath>
#include <cstdio>
#include <exception>
#include <stdexcept>

namespace {

const char* usage =
    "usage: model_eye_dump --params FILE --code C --out FILE\n"
    "writes the model's slicer input (time in s, pad_d - vref in V) over the model eye's window at\n"
    "deskew code C, and prints the eye and the sampling phases of both edges\n";

double folded(double phase)
{
    return phase - std::floor(phase);
}

}

int main(int argc, char** argv)
{
    using namespace robslip;

    std::string params_path;
    std::string out_path;
    int code = -1;
    try {
        CommandLine line(argc, argv, {"--params", "--code", "--out"});
        if (line.help()) {
            std::fputs(usage, stdout);
            return 0;
        }
        if (!line.positional().empty())
            throw UsageError("unexpected argument " + line.positional().front());
        params_path = line.text("--params");
        out_path = line.text("--out");
        long requested = line.integer("--code");
        if (requested < 0 || requested >= code_count)
            throw UsageError("--code must be 0 to 127");
        code = static_cast<int>(requested);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "model_eye_dump: %s\n%s", error.what(), usage);
        return 2;
    }

    try {
        Parameters p = read_parameters_file(params_path);
        SlicerInput input(p, p.vddq_v, p.vddq_v);
        ClockPath path(p, 1.0);
        ModelEye eye = model_eye(p, input, path, code, 0.0);

        // the same stream as model_eye: 16 UI of lead, two PRBS7 periods and the pulse's tail
        BitStream stream;
        stream.origin = p.start_s;
        stream.ui = p.ui_s;
        long tail = static_cast<long>(std::ceil(input.pulse_span() / p.ui_s)) + 2;
        stream.bits = prbs7_bits(prbs7_reference_seed, 16 + 2 * prbs7_period + tail);
        Waveform waveform = superposition(input, stream, eye.from, eye.to, model_eye_step_s);

        FILE* out = std::fopen(out_path.c_str(), "w");
        if (!out)
            throw std::runtime_error("cannot write " + out_path);
        for (std::size_t k = 0; k < waveform.time.size(); ++k)
            std::fprintf(out, "%.12e %.6e\n", waveform.time[k], waveform.value[k]);
        if (std::fclose(out) != 0)
            throw std::runtime_error("cannot write " + out_path);

        std::printf("corner = %s\n", p.corner.c_str());
        std::printf("code = %d\n", code);
        std::printf("eye_from_s = %.12e\n", eye.from);
        std::printf("eye_to_s = %.12e\n", eye.to);
        std::printf("eye_height_mv = %.3f\n", eye.eye.height_mv);
        std::printf("eye_width_ui = %.4f\n", eye.eye.width_ui);
        std::printf("eye_center_ui = %.4f\n", eye.eye.center_ui);
        std::printf("sample_phase_rise_ui = %.4f\n", folded(eye.eye.center_ui + eye.sample_offset_rise_ui));
        std::printf("sample_phase_fall_ui = %.4f\n", folded(eye.eye.center_ui + eye.sample_offset_fall_ui));
        std::printf("samples = %zu\n", waveform.time.size());
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "model_eye_dump: %s\n", error.what());
        return 1;
    }
}
