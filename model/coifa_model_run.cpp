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
const int FULL_SCALE = 255;

// re-trim mode, in clocks from reset release
const int LOAD_CLOCK = 8;
const int LOAD_CLOCKS = 8;
const int RETRIM_CLOCK = 80;
const int RETRIM_CLOCKS = 4;
const int LAUNCH_LIMIT = 8;

struct Options {
  std::string params;
  int gamma0 = 5;
  bool load = false;
  int code = 0;
  bool retrim = false;
};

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

bool parse_code(const std::string& text, int& code) {
  errno = 0;
  char* end = nullptr;
  long value = std::strtol(text.c_str(), &end, 10);
  if (errno != 0 || end == text.c_str() || *end != '\0' || value < -FULL_SCALE || value > FULL_SCALE) return false;
  code = int(value);
  return true;
}

bool read_arguments(int argc, char** argv, Options& options) {
  for (int i = 1; i < argc; ++i) {
    std::string argument = argv[i];
    if (argument.rfind("+params=", 0) == 0) {
      options.params = argument.substr(8);
    } else if (argument.rfind("+gamma0=", 0) == 0) {
      std::string text = argument.substr(8);
      if (text.size() != 1 || text[0] < '0' || text[0] > '7') return fail("gamma0 must be 0 to 7: " + text);
      options.gamma0 = text[0] - '0';
    } else if (argument.rfind("+load=", 0) == 0) {
      if (options.load) return fail("+load given twice");
      if (!parse_code(argument.substr(6), options.code))
        return fail("load must be a code from -255 to 255: " + argument.substr(6));
      options.load = true;
    } else if (argument == "+retrim") {
      options.retrim = true;
    } else {
      return fail("unknown argument " + argument);
    }
  }
  if (options.params.empty()) return fail("usage: coifa_model_run +params=FILE [+gamma0=N] [+load=CODE +retrim]");
  if (options.load != options.retrim) return fail("+load and +retrim go together");
  return true;
}

int signed_code(const Vcoifa_model& model) {
  const int magnitude = model.code & 0xff;
  return (model.code >> 8) & 1 ? -magnitude : magnitude;
}

}  // namespace

int main(int argc, char** argv) {
  Options options;
  std::map<std::string, double> values;
  if (!read_arguments(argc, argv, options) || !read_parameters(options.params, values)) return 2;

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
  model->gamma0 = options.gamma0;
  model->start = options.load ? 0 : 1;
  model->retrim = 0;
  model->load = 0;
  model->period = 0;
  model->code_in = 0;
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

  // reset is released before clock 1, and in re-trim mode the load falls in the wait and retrim after it
  const unsigned stored = options.code < 0 ? 0x100u | unsigned(-options.code) : unsigned(options.code);
  auto drive = [&](int clock) {
    model->rst_n = clock >= 1;
    if (!options.load) return;
    // code_in is not synchronised, so it stays put until the synchronised load has fallen as well
    model->load = clock >= LOAD_CLOCK && clock < LOAD_CLOCK + LOAD_CLOCKS;
    model->code_in = stored;
    model->retrim = clock >= RETRIM_CLOCK && clock < RETRIM_CLOCK + RETRIM_CLOCKS;
  };

  // inputs change in the low phase, a quarter period before the rising edge
  int clocks = -RESET_CLOCKS;
  auto tick = [&]() {
    context->timeInc(half - quarter);
    drive(clocks + 1);
    model->eval();
    context->timeInc(quarter);
    model->clk = 1;
    model->eval();
    ++clocks;
    context->timeInc(half);
    model->clk = 0;
    model->eval();
  };
  auto stop = [&](const std::string& message) {
    std::fprintf(stderr, "coifa_model_run: %s\n", message.c_str());
    model->final();
    return 1;
  };

  while (clocks < 1) tick();

  // cal and done rise on rising edges, whose time is one half period before the end of a tick
  double t_cal = 0.0;
  if (options.load) {
    while (clocks < RETRIM_CLOCK - 1) tick();
    if (model->cal || !model->done || signed_code(*model) != options.code)
      return stop("the loaded code " + std::to_string(options.code) + " did not reach the register with done high");
    while (!model->cal && clocks < RETRIM_CLOCK + LAUNCH_LIMIT) tick();
    if (!model->cal)
      return stop("cal did not rise within " + std::to_string(LAUNCH_LIMIT) + " clocks of the retrim edge");
  } else {
    while (!model->cal && clocks < WAIT_LIMIT) tick();
    if (!model->cal)
      return stop("cal did not rise within " + std::to_string(WAIT_LIMIT) + " clocks of reset release");
    t_cal = double(context->time()) - double(half);
  }

  int after_cal = 0;
  while (!model->done && after_cal < CLOCKS_AFTER_CAL) {
    tick();
    ++after_cal;
  }
  const double t_done = double(context->time()) - double(half);

  // a re-trim counts every clock edge from the first that sees retrim high to the one that raises done
  const long cycles = options.load ? long(clocks - RETRIM_CLOCK + 1)
                                   : std::lround(std::floor((t_done - t_cal) / period_ps + 0.5));
  std::printf("code = %d\n", signed_code(*model));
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
