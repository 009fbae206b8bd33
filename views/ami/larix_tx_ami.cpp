// IBIS-AMI library of the Larix transmitter: the fitted FFE filter of each code and corner.

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <new>
#include <string>
#include <vector>

#include "larix_tx_taps.h"

namespace {

const char kRootName[] = "larix_tx";
const char kCodeName[] = "ffe_code";
const char kCornerName[] = "corner";

// Every impulse must lie at or after the buffer's own edge, so that the filter is causal
constexpr bool causal() {
    for (const auto& corner : larix_tx_taps::kFilter) {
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
static_assert(causal(), "an impulse of the fitted filter lies before time 0");

// The tap's delay is one bit of the serializer at 16 Gb/s, so another bit time is refused
const double kBitTimeTolerance = 0.01;

// A finer sample interval would make the filter longer than a tool's impulse rows
const double kFinestSamplesPerUi = 4096.0;

struct Model {
    int code = larix_tx_taps::kDefaultCode;
    int corner = larix_tx_taps::kDefaultCorner;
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

bool parse_code(const std::string& value, int& code, std::string& error) {
    long number = 0;
    if (!parse_integer(value, number)) {
        error = std::string(kCodeName) + " value '" + value + "' is not an integer";
        return false;
    }
    if (number < 0 || number >= larix_tx_taps::kCodes) {
        error = std::string(kCodeName) + " " + value + " is outside 0 to " + std::to_string(larix_tx_taps::kCodes - 1);
        return false;
    }
    code = static_cast<int>(number);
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

bool parse_parameters(const char* text, int& code, int& corner, std::string& error) {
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

    bool code_seen = false;
    bool corner_seen = false;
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
        bool* seen = name == kCodeName ? &code_seen : name == kCornerName ? &corner_seen : nullptr;
        if (seen == nullptr) {
            error = "unknown parameter '" + name + "', the known ones are " + kCodeName + " and " + kCornerName;
            return false;
        }
        if (*seen) {
            error = name + " is given twice";
            return false;
        }
        *seen = true;
        if (reader.peek() == '(') {
            error = name + " takes a value, not a branch";
            return false;
        }
        std::string value = reader.atom();
        if (value.empty()) {
            error = name + " has no value";
            return false;
        }
        bool good = name == kCodeName ? parse_code(value, code, error) : parse_corner(value, corner, error);
        if (!good) {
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
    return true;
}

// Filter

// Each impulse lies at a fractional time and is split between its two neighbouring samples,
// which keeps both the sum of the weights and their first moment at any sample interval.
std::vector<double> resample(int corner, int code, double sample_interval) {
    std::vector<double> filter;
    for (const auto& impulse : larix_tx_taps::kFilter[corner][code]) {
        if (impulse.weight == 0.0) {
            continue;
        }
        double position = impulse.time / sample_interval;
        auto index = static_cast<std::size_t>(std::floor(position));
        double fraction = position - static_cast<double>(index);
        if (filter.size() < index + 2) {
            filter.resize(index + 2, 0.0);
        }
        filter[index] += impulse.weight * (1.0 - fraction);
        filter[index + 1] += impulse.weight * fraction;
    }
    while (filter.size() > 1 && filter.back() == 0.0) {
        filter.pop_back();
    }
    return filter;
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

std::string describe(const Model& model, double sample_interval) {
    return "larix_tx: ffe_code " + std::to_string(model.code) + " at corner " +
           larix_tx_taps::kCornerNames[model.corner] + ", " + std::to_string(model.filter.size()) +
           " filter samples at " + std::to_string(sample_interval * 1e12) + " ps";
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
        error = "bit_time " + std::to_string(bit_time * 1e12) + " ps is not the 62.5 ps (16 Gb/s) "
                "that the filter was fitted at";
    } else if (row_size < 1 || aggressors < 0) {
        error = "row_size must be positive and aggressors not negative";
    } else if (impulse_matrix == nullptr) {
        error = "no impulse matrix was given";
    } else if (parse_parameters(AMI_parameters_in, model->code, model->corner, error)) {
        model->filter = resample(model->corner, model->code, sample_interval);
        model->history.assign(model->filter.size() - 1, 0.0);
        for (long row = 0; row <= aggressors; ++row) {
            filter_row(impulse_matrix + row * row_size, row_size, model->filter);
        }
        model->parameters_out = std::string("(") + kRootName + " (" + kCodeName + " " +
                                std::to_string(model->code) + ") (" + kCornerName + " \"" +
                                larix_tx_taps::kCornerNames[model->corner] + "\"))";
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
    std::copy(wave, wave + size, model->buffer.begin() + held);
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
