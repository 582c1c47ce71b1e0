#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vcoifa_model.h"
#include "verilated.h"

namespace {

const int CLOCKS_AFTER_CAL = 400;
const int RESET_CLOCKS = 5;
const int WAIT_LIMIT = 100;

std::vector<std::string> parameter_names() {
  std::vector<std::string> names = {"vdd", "clock_hz", "offset_v"};
  for (int k = 0; k < 8; ++k) names.push_back("weight_p" + std::to_string(k));
  for (int k = 0; k < 8; ++k) names.push_back("weight_n" + std::to_string(k));
  for (const char* name : {"dc_gain", "ugf_hz", "comp_offset_v", "release_offset_v"}) names.push_back(name);
  return names;
}

bool fail(const std::string& message) {
  std::fprintf(stderr, "coifa_model_run: %s\n", message.c_str());
  return false;
}

bool parse_real(const std::string& text, double& value) {
  errno = 0;
  char* end = nullptr;
  value = std::strtod(text.c_str(), &end);
  return errno == 0 && end != text.c_str() && *end == '\0' && std::isfinite(value);
}

bool read_parameters(const std::string& path, std::map<std::string, double>& values) {
  std::ifstream file(path);
  if (!file) return fail("cannot read " + path);

  std::vector<std::string> names = parameter_names();
  std::string line;
  for (int number = 1; std::getline(file, line); ++number) {
    std::string where = path + ":" + std::to_string(number) + ": ";
    std::string text = line.substr(0, line.find('#'));
    std::istringstream fields(text);
    std::string name, value_text, extra;
    if (!(fields >> name)) continue;
    if (!(fields >> value_text)) return fail(where + "no value for " + name);
    if (fields >> extra) return fail(where + "more than one value for " + name);
    bool known = false;
    for (const std::string& known_name : names) known = known || known_name == name;
    if (!known) return fail(where + "unknown name " + name);
    if (values.count(name)) return fail(where + name + " given twice");
    double value;
    if (!parse_real(value_text, value)) return fail(where + "cannot read the value of " + name + ": " + value_text);
    values[name] = value;
  }
  if (file.bad()) return fail("error reading " + path);

  for (const std::string& name : names)
    if (!values.count(name)) return fail(path + ": missing " + name);

  // these divide or scale time and gain, so they must be positive
  for (const char* name : {"vdd", "clock_hz", "dc_gain", "ugf_hz"})
    if (!(values[name] > 0.0)) return fail(path + ": " + name + " must be positive");
  return true;
}

bool read_arguments(int argc, char** argv, std::string& params, int& gamma0) {
  for (int i = 1; i < argc; ++i) {
    std::string argument = argv[i];
    if (argument.rfind("+params=", 0) == 0) {
      params = argument.substr(8);
    } else if (argument.rfind("+gamma0=", 0) == 0) {
      std::string text = argument.substr(8);
      if (text.size() != 1 || text[0] < '0' || text[0] > '7') return fail("gamma0 must be 0 to 7: " + text);
      gamma0 = text[0] - '0';
    } else {
      return fail("unknown argument " + argument);
    }
  }
  if (params.empty()) return fail("usage: coifa_model_run +params=FILE [+gamma0=N]");
  return true;
}

}  // namespace

int main(int argc, char** argv) {
  std::string params;
  int gamma0 = 5;
  std::map<std::string, double> values;
  if (!read_arguments(argc, argv, params, gamma0) || !read_parameters(params, values)) return 2;

  auto context = std::make_unique<VerilatedContext>();
  auto model = std::make_unique<Vcoifa_model>(context.get());

  model->vdd = values["vdd"];
  model->offset_v = values["offset_v"];
  for (int k = 0; k < 8; ++k) {
    model->weight_p[k] = values["weight_p" + std::to_string(k)];
    model->weight_n[k] = values["weight_n" + std::to_string(k)];
  }
  model->dc_gain = values["dc_gain"];
  model->ugf_hz = values["ugf_hz"];
  model->comp_offset_v = values["comp_offset_v"];
  model->release_offset_v = values["release_offset_v"];
  model->gamma0 = gamma0;
  model->start = 1;
  model->rst_n = 0;
  model->clk = 0;
  model->eval();

  // context time is in the model's precision of 1 ps
  const double period_ps = 1.0e12 / values["clock_hz"];
  const uint64_t half = std::llround(period_ps / 2.0);
  const uint64_t quarter = half / 2;
  if (quarter == 0) {
    std::fprintf(stderr, "coifa_model_run: clock_hz is too high for a 1 ps time step\n");
    return 2;
  }

  auto tick = [&]() {
    context->timeInc(half);
    model->clk = 1;
    model->eval();
    context->timeInc(half);
    model->clk = 0;
    model->eval();
  };

  // reset released in the low phase, a quarter period before a rising edge
  for (int i = 0; i < RESET_CLOCKS; ++i) tick();
  context->timeInc(half - quarter);
  model->rst_n = 1;
  model->eval();
  context->timeInc(quarter);
  model->clk = 1;
  model->eval();
  context->timeInc(half);
  model->clk = 0;
  model->eval();

  // cal and done rise on rising edges, whose time is one half period before the end of a tick
  int clocks = 1;
  while (!model->cal && clocks < WAIT_LIMIT) {
    tick();
    ++clocks;
  }
  if (!model->cal) {
    std::fprintf(stderr, "coifa_model_run: cal did not rise within %d clocks of reset release\n", WAIT_LIMIT);
    model->final();
    return 1;
  }
  const double t_cal = double(context->time()) - double(half);

  int after_cal = 0;
  while (!model->done && after_cal < CLOCKS_AFTER_CAL) {
    tick();
    ++after_cal;
  }
  const double t_done = double(context->time()) - double(half);

  const int magnitude = model->code & 0xff;
  const int code = (model->code >> 8) & 1 ? -magnitude : magnitude;
  const long cycles = std::lround(std::floor((t_done - t_cal) / period_ps + 0.5));
  std::printf("code = %d\n", code);
  std::printf("cycles = %ld\n", cycles);
  std::printf("done = %d\n", model->done ? 1 : 0);
  std::printf("range_err = %d\n", model->range_err ? 1 : 0);
  model->final();

  if (!model->done) {
    std::fprintf(stderr, "coifa_model_run: no done within %d clocks after cal rose\n", CLOCKS_AFTER_CAL);
    return 1;
  }
  return 0;
}
