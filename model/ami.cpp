#include <algorithm>
#include <cctype>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "ami.h"
#include "clock.h"
#include "corner.h"
#include "ctle.h"

namespace crux {

namespace {

struct AmiModel {
  Corner corner;
  double step;
  double ui;
  std::unique_ptr<Ctle> ctle;
  std::unique_ptr<Clock> clock;
  long samples = 0;
  double last = 0;
  std::string parameters_out = "(crux_ring)";
  std::string message;
};

thread_local std::string failure;
char no_parameters[] = "(crux_ring)";

// Leaves "(name value)" of an AMI parameter tree; a value may be quoted
std::map<std::string, std::string> leaves(const std::string &tree) {
  std::vector<std::string> tokens;
  for (size_t at = 0; at < tree.size();) {
    char c = tree[at];
    if (std::isspace(static_cast<unsigned char>(c))) {
      ++at;
    } else if (c == '(' || c == ')') {
      tokens.emplace_back(1, c);
      ++at;
    } else if (c == '"') {
      size_t end = tree.find('"', at + 1);
      if (end == std::string::npos) throw std::runtime_error("unterminated string in AMI parameters");
      tokens.push_back(tree.substr(at + 1, end - at - 1));
      at = end + 1;
    } else {
      size_t end = at;
      while (end < tree.size() && !std::isspace(static_cast<unsigned char>(tree[end])) &&
             tree[end] != '(' && tree[end] != ')')
        ++end;
      tokens.push_back(tree.substr(at, end - at));
      at = end;
    }
  }

  std::map<std::string, std::string> found;
  for (size_t k = 0; k + 3 < tokens.size(); ++k)
    if (tokens[k] == "(" && tokens[k + 3] == ")" && tokens[k + 1] != "(" && tokens[k + 2] != "(" &&
        tokens[k + 2] != ")")
      found[tokens[k + 1]] = tokens[k + 2];
  return found;
}

int integer(const std::map<std::string, std::string> &found, const char *name) {
  auto entry = found.find(name);
  if (entry == found.end()) return 0;
  size_t used = 0;
  int value = std::stoi(entry->second, &used);
  if (used != entry->second.size()) throw std::runtime_error(std::string(name) + " is not an integer");
  return value;
}

}  // namespace

}  // namespace crux

using crux::AmiModel;

// IBIS-AMI ENTRY POINTS
extern "C" long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval,
                         double bit_time, char *AMI_parameters_in, char **AMI_parameters_out,
                         void **AMI_memory_handle, char **msg) {
  *AMI_memory_handle = nullptr;
  *AMI_parameters_out = crux::no_parameters;
  try {
    auto found = crux::leaves(AMI_parameters_in ? AMI_parameters_in : "");
    if (!found.count("corner_file")) throw std::runtime_error("AMI parameters name no corner_file");
    if (!(sample_interval > 0) || !(bit_time > sample_interval))
      throw std::runtime_error("sample interval and bit time do not fit");

    auto model = std::make_unique<AmiModel>();
    model->corner = crux::read_corner(found["corner_file"]);
    model->step = sample_interval;
    model->ui = bit_time;
    crux::ClockCodes codes;
    codes.phase_sel = crux::integer(found, "phase_sel");
    codes.fine = crux::integer(found, "fine");
    codes.pdtrim = crux::integer(found, "pdtrim");
    model->ctle = std::make_unique<crux::Ctle>(model->corner, sample_interval);
    model->clock = std::make_unique<crux::Clock>(model->corner, bit_time, 0.0, codes);

    // Statistical path: every column of the impulse matrix through a CTLE at rest
    for (long column = 0; column <= aggressors; ++column) {
      crux::Ctle ctle(model->corner, sample_interval);
      ctle.filter(impulse_matrix + column * row_size, row_size);
    }

    model->message = "crux_ring model ready";
    *AMI_parameters_out = model->parameters_out.data();
    *msg = model->message.data();
    *AMI_memory_handle = model.release();
    return 1;
  } catch (const std::exception &error) {
    crux::failure = error.what();
    *msg = crux::failure.data();
    return 0;
  }
}

// clock_times holds the sampling instants less half a UI, as IBIS-AMI defines them, ended by -1
extern "C" long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out,
                            void *AMI_memory) {
  auto *model = static_cast<AmiModel *>(AMI_memory);
  if (!model || wave_size < 1) return 0;
  try {
    for (long index = 0; index < wave_size; ++index) {
      double value = (*model->ctle)(wave[index]);
      long sample = model->samples + index;
      if (sample > 0 && (model->last >= 0) != (value >= 0)) {
        double fraction = model->last / (model->last - value);
        model->clock->inject((sample - 1 + fraction) * model->step);
      }
      model->last = value;
      wave[index] = value;
    }
    model->samples += wave_size;
    double end = (model->samples - 1) * model->step;
    model->clock->run_to(std::max(end, model->clock->time()));

    // BOTH BANKS, IN TIME ORDER
    std::vector<double> times(model->clock->samples(0));
    const auto &odd = model->clock->samples(1);
    times.insert(times.end(), odd.begin(), odd.end());
    std::sort(times.begin(), times.end());
    long count = static_cast<long>(times.size());
    if (count >= wave_size) throw std::runtime_error("more clock times than the block has samples");
    for (long k = 0; k < count; ++k) clock_times[k] = times[k] - model->ui / 2;
    clock_times[count] = -1;
    model->clock->clear_outputs();

    *AMI_parameters_out = model->parameters_out.data();
    return 1;
  } catch (const std::exception &error) {
    model->message = error.what();
    return 0;
  }
}

extern "C" long AMI_Close(void *AMI_memory) {
  delete static_cast<AmiModel *>(AMI_memory);
  return 1;
}
