// IBIS-AMI library of the Larix transmitter: the fitted FFE filter of each code and corner, in NRZ and PAM4.

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <new>
#include <string>
#include <vector>

#include "larix_tx_pam4.h"
#include "larix_tx_taps.h"

namespace {

const char kRootName[] = "larix_tx";
const char kCodeName[] = "ffe_code";
const char kCornerName[] = "corner";
const char kModeName[] = "mode";
const char kModulationName[] = "Modulation";
const char kPam4CodeName[] = "pam4_ffe_code";
const char kTrimName[] = "trim_code";

enum class Mode { nrz, pam4 };

// Every impulse must lie at or after the buffer's own edge, so that the filter is causal
template <typename Filter>
constexpr bool causal(const Filter& filter) {
    for (const auto& corner : filter) {
        for (const auto& code : corner) {
            for (const auto& impulse : code) {
                if (impulse.time < 0.0) {
                    return false;
                }
            }
        }
    }
    return true;
}
static_assert(causal(larix_tx_taps::kFilter), "an impulse of the fitted NRZ filter lies before time 0");
static_assert(causal(larix_tx_pam4::kFilter), "an impulse of the fitted PAM4 filter lies before time 0");

// The PAM4 fit must be of the same corners, in the same order, as the NRZ fit
constexpr bool same_corners() {
    if (larix_tx_pam4::kCorners != larix_tx_taps::kCorners) {
        return false;
    }
    for (int corner = 0; corner < larix_tx_taps::kCorners; ++corner) {
        const char* first = larix_tx_pam4::kCornerNames[corner];
        const char* second = larix_tx_taps::kCornerNames[corner];
        while (*first != '\0' && *first == *second) {
            ++first;
            ++second;
        }
        if (*first != *second) {
            return false;
        }
    }
    return true;
}
static_assert(same_corners(), "the PAM4 and NRZ fits name different corners");

// Stimulus levels of symbols 0 to 3 that an EDA tool sends in PAM4
const double kStimulusLevels[larix_tx_pam4::kSymbols] = {-0.5, -1.0 / 6.0, 1.0 / 6.0, 0.5};

// The tap's delay is one bit of the serializer at 16 Gb/s, so another bit time is refused
const double kBitTimeTolerance = 0.01;

// A finer sample interval would make the filter longer than a tool's impulse rows
const double kFinestSamplesPerUi = 4096.0;

struct Settings {
    Mode mode = Mode::nrz;
    bool mode_seen = false;
    bool modulation_seen = false;
    Mode modulation = Mode::nrz;
    int code = larix_tx_taps::kDefaultCode;
    int pam4_code = larix_tx_pam4::kDefaultCode;
    int trim = larix_tx_pam4::kDefaultTrim;
    int corner = larix_tx_taps::kDefaultCorner;
};

struct Model {
    Settings settings;
    std::vector<double> filter;
    std::vector<double> history;
    std::vector<double> buffer;
    std::string parameters_out;
    std::string message;
};

// Parameter string

class Reader {
public:
    explicit Reader(const char* text) : text_(text) {}

    void skip_space() {
        while (text_[position_] && std::isspace(static_cast<unsigned char>(text_[position_]))) {
            ++position_;
        }
    }

    char peek() {
        skip_space();
        return text_[position_];
    }

    void take() { ++position_; }

    // A name or a number: everything up to white space or a parenthesis
    std::string atom() {
        skip_space();
        std::size_t start = position_;
        while (text_[position_] && text_[position_] != '(' && text_[position_] != ')' &&
               !std::isspace(static_cast<unsigned char>(text_[position_]))) {
            ++position_;
        }
        return std::string(text_ + start, position_ - start);
    }

private:
    const char* text_;
    std::size_t position_ = 0;
};

bool parse_integer(const std::string& text, long& value) {
    std::size_t index = 0;
    if (index < text.size() && (text[index] == '+' || text[index] == '-')) {
        ++index;
    }
    if (index == text.size() || text.size() > 12) {
        return false;
    }
    for (std::size_t k = index; k < text.size(); ++k) {
        if (!std::isdigit(static_cast<unsigned char>(text[k]))) {
            return false;
        }
    }
    value = std::strtol(text.c_str(), nullptr, 10);
    return true;
}

std::string unquoted(const std::string& text) {
    if (text.size() >= 2 && text.front() == '"' && text.back() == '"') {
        return text.substr(1, text.size() - 2);
    }
    return text;
}

bool parse_bounded(const char* name, const std::string& value, int count, int& result, std::string& error) {
    long number = 0;
    if (!parse_integer(value, number)) {
        error = std::string(name) + " value '" + value + "' is not an integer";
        return false;
    }
    if (number < 0 || number >= count) {
        error = std::string(name) + " " + value + " is outside 0 to " + std::to_string(count - 1);
        return false;
    }
    result = static_cast<int>(number);
    return true;
}

bool parse_corner(const std::string& value, int& corner, std::string& error) {
    const std::string name = unquoted(value);
    for (int index = 0; index < larix_tx_taps::kCorners; ++index) {
        if (name == larix_tx_taps::kCornerNames[index]) {
            corner = index;
            return true;
        }
    }
    error = std::string(kCornerName) + " value '" + value + "' is not one of";
    for (const char* known : larix_tx_taps::kCornerNames) {
        error += std::string(" ") + known;
    }
    return false;
}

// mode takes nrz or pam4, and Modulation the IBIS names NRZ or PAM4
bool parse_mode(const char* name, const std::string& value, const char* nrz, const char* pam4, Mode& mode,
                std::string& error) {
    const std::string word = unquoted(value);
    if (word == nrz) {
        mode = Mode::nrz;
        return true;
    }
    if (word == pam4) {
        mode = Mode::pam4;
        return true;
    }
    error = std::string(name) + " value '" + value + "' is not " + nrz + " or " + pam4;
    return false;
}

struct Parameter {
    const char* name;
    bool seen;
};

bool parse_value(const std::string& name, const std::string& value, Settings& settings, std::string& error) {
    if (name == kCodeName) {
        return parse_bounded(kCodeName, value, larix_tx_taps::kCodes, settings.code, error);
    }
    if (name == kPam4CodeName) {
        return parse_bounded(kPam4CodeName, value, larix_tx_pam4::kCodes, settings.pam4_code, error);
    }
    if (name == kTrimName) {
        return parse_bounded(kTrimName, value, larix_tx_pam4::kTrimCodes, settings.trim, error);
    }
    if (name == kCornerName) {
        return parse_corner(value, settings.corner, error);
    }
    if (name == kModeName) {
        settings.mode_seen = true;
        return parse_mode(kModeName, value, "nrz", "pam4", settings.mode, error);
    }
    settings.modulation_seen = true;
    return parse_mode(kModulationName, value, "NRZ", "PAM4", settings.modulation, error);
}

bool parse_parameters(const char* text, Settings& settings, std::string& error) {
    if (text == nullptr) {
        error = "no parameter string was given";
        return false;
    }
    Reader reader(text);
    const std::string ended = "the parameter string ends before its closing parenthesis";

    if (reader.peek() != '(') {
        error = "the parameter string must start with '(" + std::string(kRootName) + "'";
        return false;
    }
    reader.take();
    std::string root = reader.atom();
    if (root != kRootName) {
        error = root.empty() ? "the parameter string has no root name"
                             : "root '" + root + "' is not " + kRootName;
        return false;
    }

    Parameter known[] = {{kCodeName, false}, {kCornerName, false}, {kModeName, false},
                         {kModulationName, false}, {kPam4CodeName, false}, {kTrimName, false}};
    for (;;) {
        char next = reader.peek();
        if (next == ')') {
            reader.take();
            break;
        }
        if (next == '\0') {
            error = ended;
            return false;
        }
        if (next != '(') {
            error = "'" + reader.atom() + "' stands in the root outside any parameter";
            return false;
        }
        reader.take();
        std::string name = reader.atom();
        if (name.empty()) {
            error = "a parameter has no name";
            return false;
        }
        Parameter* parameter = nullptr;
        for (auto& candidate : known) {
            if (name == candidate.name) {
                parameter = &candidate;
            }
        }
        if (parameter == nullptr) {
            error = "unknown parameter '" + name + "', the known ones are";
            for (const auto& candidate : known) {
                error += std::string(" ") + candidate.name;
            }
            return false;
        }
        if (parameter->seen) {
            error = name + " is given twice";
            return false;
        }
        parameter->seen = true;
        if (reader.peek() == '(') {
            error = name + " takes a value, not a branch";
            return false;
        }
        std::string value = reader.atom();
        if (value.empty()) {
            error = name + " has no value";
            return false;
        }
        if (!parse_value(name, value, settings, error)) {
            return false;
        }
        char close = reader.peek();
        if (close == '\0') {
            error = ended;
            return false;
        }
        if (close != ')') {
            error = name + " takes one value";
            return false;
        }
        reader.take();
    }
    if (reader.peek() != '\0') {
        error = "text follows the closing parenthesis of " + std::string(kRootName);
        return false;
    }

    // The tool forms its stimulus from Modulation, so a mode that disagrees with it is refused
    if (settings.modulation_seen && settings.mode_seen && settings.modulation != settings.mode) {
        error = std::string(kModeName) + " " + (settings.mode == Mode::pam4 ? "pam4" : "nrz") + " disagrees with " +
                kModulationName + " " + (settings.modulation == Mode::pam4 ? "PAM4" : "NRZ");
        return false;
    }
    if (!settings.mode_seen && settings.modulation_seen) {
        settings.mode = settings.modulation;
    }
    return true;
}

// Filter

// Each impulse lies at a fractional time and is split between its two neighbouring samples,
// which keeps both the sum of the weights and their first moment at any sample interval.
template <typename Impulses>
std::vector<double> resample(const Impulses& impulses, double gain, double sample_interval) {
    std::vector<double> filter;
    for (const auto& impulse : impulses) {
        if (impulse.weight == 0.0) {
            continue;
        }
        double position = impulse.time / sample_interval;
        auto index = static_cast<std::size_t>(std::floor(position));
        double fraction = position - static_cast<double>(index);
        if (filter.size() < index + 2) {
            filter.resize(index + 2, 0.0);
        }
        filter[index] += gain * impulse.weight * (1.0 - fraction);
        filter[index + 1] += gain * impulse.weight * fraction;
    }
    while (filter.size() > 1 && filter.back() == 0.0) {
        filter.pop_back();
    }
    return filter;
}

const double* pam4_levels(const Settings& settings) {
    return larix_tx_pam4::kLevels[settings.corner][settings.trim];
}

// In PAM4 the filter carries the outer span of the trim code, the one part of the level
// placement that a linear filter can hold
std::vector<double> model_filter(const Settings& settings, double sample_interval) {
    if (settings.mode == Mode::nrz) {
        return resample(larix_tx_taps::kFilter[settings.corner][settings.code], 1.0, sample_interval);
    }
    const double* levels = pam4_levels(settings);
    const double span = levels[larix_tx_pam4::kSymbols - 1] - levels[0];
    return resample(larix_tx_pam4::kFilter[settings.corner][settings.pam4_code], span, sample_interval);
}

// Stimulus to drive level, straight between the four symbols' points and along the outer
// segments beyond them, so that the tool's exact levels land on the transistor's held ones.
// The filter then scales the outer span, so the levels are taken relative to it.
double placed(double stimulus, const double* levels) {
    const double span = levels[larix_tx_pam4::kSymbols - 1] - levels[0];
    int segment = 0;
    while (segment < larix_tx_pam4::kSymbols - 2 && stimulus > kStimulusLevels[segment + 1]) {
        ++segment;
    }
    const double low = kStimulusLevels[segment];
    const double high = kStimulusLevels[segment + 1];
    const double fraction = (stimulus - low) / (high - low);
    return (levels[segment] + fraction * (levels[segment + 1] - levels[segment])) / span;
}

// Causal and in place: each sample is written after every sample below it has been read
void filter_row(double* row, long size, const std::vector<double>& filter) {
    const long length = static_cast<long>(filter.size());
    for (long n = size - 1; n >= 0; --n) {
        double sum = 0.0;
        const long reach = n + 1 < length ? n + 1 : length;
        for (long k = 0; k < reach; ++k) {
            sum += filter[k] * row[n - k];
        }
        row[n] = sum;
    }
}

std::string corner_text(const Settings& settings) {
    return std::string("(") + kCornerName + " \"" + larix_tx_taps::kCornerNames[settings.corner] + "\")";
}

std::string parameters_text(const Settings& settings) {
    if (settings.mode == Mode::nrz) {
        return std::string("(") + kRootName + " (" + kCodeName + " " + std::to_string(settings.code) + ") " +
               corner_text(settings) + ")";
    }
    return std::string("(") + kRootName + " (" + kModeName + " \"pam4\") (" + kPam4CodeName + " " +
           std::to_string(settings.pam4_code) + ") (" + kTrimName + " " + std::to_string(settings.trim) + ") " +
           corner_text(settings) + ")";
}

std::string describe(const Model& model, double sample_interval) {
    const Settings& settings = model.settings;
    std::string drive = settings.mode == Mode::nrz
                            ? std::string(kCodeName) + " " + std::to_string(settings.code)
                            : std::string("PAM4, ") + kPam4CodeName + " " + std::to_string(settings.pam4_code) +
                                  " and " + kTrimName + " " + std::to_string(settings.trim);
    return "larix_tx: " + drive + " at corner " + larix_tx_taps::kCornerNames[settings.corner] + ", " +
           std::to_string(model.filter.size()) + " filter samples at " + std::to_string(sample_interval * 1e12) +
           " ps";
}

}  // namespace

extern "C" {

__attribute__((visibility("default"))) long AMI_Init(
    double* impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
    char* AMI_parameters_in, char** AMI_parameters_out, void** AMI_memory_handle, char** msg) {
    Model* model = new (std::nothrow) Model;
    if (model == nullptr) {
        return 0;
    }
    if (AMI_memory_handle != nullptr) {
        *AMI_memory_handle = model;
    }
    model->parameters_out = std::string("(") + kRootName + ")";
    if (AMI_parameters_out != nullptr) {
        *AMI_parameters_out = &model->parameters_out[0];
    }

    std::string error;
    const double unit_interval = larix_tx_taps::kUnitInterval;
    if (!(sample_interval >= unit_interval / kFinestSamplesPerUi && sample_interval <= unit_interval)) {
        error = "sample_interval " + std::to_string(sample_interval * 1e12) + " ps is outside 1/" +
                std::to_string(static_cast<int>(kFinestSamplesPerUi)) + " UI to one UI";
    } else if (!(std::fabs(bit_time - unit_interval) <= kBitTimeTolerance * unit_interval)) {
        error = "bit_time " + std::to_string(bit_time * 1e12) + " ps is not the 62.5 ps (16 Gb/s, 16 GBd) "
                "that the filter was fitted at";
    } else if (row_size < 1 || aggressors < 0) {
        error = "row_size must be positive and aggressors not negative";
    } else if (impulse_matrix == nullptr) {
        error = "no impulse matrix was given";
    } else if (parse_parameters(AMI_parameters_in, model->settings, error)) {
        model->filter = model_filter(model->settings, sample_interval);
        model->history.assign(model->filter.size() - 1, 0.0);
        for (long row = 0; row <= aggressors; ++row) {
            filter_row(impulse_matrix + row * row_size, row_size, model->filter);
        }
        model->parameters_out = parameters_text(model->settings);
        if (AMI_parameters_out != nullptr) {
            *AMI_parameters_out = &model->parameters_out[0];
        }
        model->message = describe(*model, sample_interval);
        if (msg != nullptr) {
            *msg = &model->message[0];
        }
        return 1;
    }

    model->message = "larix_tx refused: " + error;
    if (msg != nullptr) {
        *msg = &model->message[0];
    }
    return 0;
}

__attribute__((visibility("default"))) long AMI_GetWave(
    double* wave, long wave_size, double* clock_times, char** AMI_parameters_out, void* AMI_memory) {
    Model* model = static_cast<Model*>(AMI_memory);
    if (model == nullptr || model->filter.empty() || (wave == nullptr && wave_size > 0) || wave_size < 0) {
        return 0;
    }

    // History first, then the new samples, so the filter runs across the call boundary
    const std::size_t held = model->history.size();
    const std::size_t size = static_cast<std::size_t>(wave_size);
    model->buffer.resize(held + size);
    std::copy(model->history.begin(), model->history.end(), model->buffer.begin());
    if (model->settings.mode == Mode::pam4) {
        const double* levels = pam4_levels(model->settings);
        for (std::size_t n = 0; n < size; ++n) {
            model->buffer[held + n] = placed(wave[n], levels);
        }
    } else {
        std::copy(wave, wave + size, model->buffer.begin() + held);
    }
    const std::vector<double>& filter = model->filter;
    for (std::size_t n = 0; n < size; ++n) {
        double sum = 0.0;
        for (std::size_t k = 0; k < filter.size(); ++k) {
            sum += filter[k] * model->buffer[held + n - k];
        }
        wave[n] = sum;
    }
    std::copy(model->buffer.end() - held, model->buffer.end(), model->history.begin());

    // A transmitter recovers no clock
    if (clock_times != nullptr) {
        clock_times[0] = -1.0;
    }
    if (AMI_parameters_out != nullptr) {
        *AMI_parameters_out = &model->parameters_out[0];
    }
    return 1;
}

__attribute__((visibility("default"))) long AMI_Close(void* AMI_memory) {
    delete static_cast<Model*>(AMI_memory);
    return 1;
}

}  // extern "C"
