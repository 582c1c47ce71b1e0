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

// the model's noise_v holds this many points
const int NOISE_POINTS = 1024;

struct Options {
  std::string params;
  std::string noise;
  int gamma0 = 5;
  bool load = false;
  int code = 0;
  bool retrim = false;
};

struct Sequence {
  long seed;
  std::vector<double> values;
};

struct Noise {
  double step_s = 0.0;
  std::vector<Sequence> sequences;
};

struct Outcome {
  int code = 0;
  long cycles = 0;
  bool done = false;
  bool range_err = false;
  double span_s = 0.0;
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

// a step line, then one line a seed: "seed N" and the noise in volts at each point
bool read_noise(const std::string& path, Noise& noise) {
  std::ifstream file(path);
  if (!file) return fail("cannot read " + path);

  std::string line;
  for (int number = 1; std::getline(file, line); ++number) {
    std::string where = path + ":" + std::to_string(number) + ": ";
    std::istringstream fields(line.substr(0, line.find('#')));
    std::string name, text;
    if (!(fields >> name)) continue;
    if (name == "step_s") {
      if (noise.step_s > 0.0) return fail(where + "step_s given twice");
      if (!(fields >> text) || !parse_real(text, noise.step_s) || !(noise.step_s > 0.0) || (fields >> text))
        return fail(where + "step_s must be one positive number");
      continue;
    }
    if (name != "seed") return fail(where + "unknown name " + name);
    if (noise.step_s <= 0.0) return fail(where + "a seed before step_s");
    Sequence sequence;
    char* end = nullptr;
    errno = 0;
    if (!(fields >> text) || (sequence.seed = std::strtol(text.c_str(), &end, 10), errno != 0 || *end != '\0'))
      return fail(where + "cannot read the seed");
    double value;
    while (fields >> text) {
      if (!parse_real(text, value)) return fail(where + "cannot read the noise value " + text);
      sequence.values.push_back(value);
    }
    if (sequence.values.size() < 2 || sequence.values.size() > size_t(NOISE_POINTS))
      return fail(where + "a sequence must hold 2 to " + std::to_string(NOISE_POINTS) + " points");
    if (!noise.sequences.empty() && sequence.values.size() != noise.sequences.front().values.size())
      return fail(where + "the sequences differ in length");
    noise.sequences.push_back(sequence);
  }
  if (file.bad()) return fail("error reading " + path);
  if (noise.sequences.empty()) return fail(path + ": no sequence");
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
    } else if (argument.rfind("+noise=", 0) == 0) {
      options.noise = argument.substr(7);
    } else {
      return fail("unknown argument " + argument);
    }
  }
  if (options.params.empty())
    return fail("usage: coifa_model_run +params=FILE [+gamma0=N] [+load=CODE +retrim | +noise=FILE]");
  if (options.load != options.retrim) return fail("+load and +retrim go together");
  if (options.load && !options.noise.empty()) return fail("+noise applies to a calibration, not to a re-trim");
  return true;
}

int signed_code(const Vcoifa_model& model) {
  const int magnitude = model.code & 0xff;
  return (model.code >> 8) & 1 ? -magnitude : magnitude;
}

// one run of the model from reset: 0 with its outcome, or the exit status after a message
int calibrate(const Options& options, std::map<std::string, double>& values, const Sequence* noise, double step_s,
              Outcome& outcome) {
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
  for (int k = 0; k < NOISE_POINTS; ++k)
    model->noise_v[k] = noise && size_t(k) < noise->values.size() ? noise->values[k] : 0.0;
  model->noise_points = noise ? int(noise->values.size()) : 0;
  model->noise_step_s = noise ? step_s : 0.0;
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
  outcome.code = signed_code(*model);
  outcome.cycles = options.load ? long(clocks - RETRIM_CLOCK + 1)
                                : std::lround(std::floor((t_done - t_cal) / period_ps + 0.5));
  outcome.done = model->done;
  outcome.range_err = model->range_err;
  outcome.span_s = (t_done - t_cal) * 1.0e-12;
  model->final();
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  Options options;
  std::map<std::string, double> values;
  if (!read_arguments(argc, argv, options) || !read_parameters(options.params, values)) return 2;

  if (options.noise.empty()) {
    Outcome outcome;
    if (int status = calibrate(options, values, nullptr, 0.0, outcome)) return status;
    std::printf("code = %d\n", outcome.code);
    std::printf("cycles = %ld\n", outcome.cycles);
    std::printf("done = %d\n", outcome.done ? 1 : 0);
    std::printf("range_err = %d\n", outcome.range_err ? 1 : 0);
    if (!outcome.done) {
      std::fprintf(stderr, "coifa_model_run: no done within %d clocks after cal rose\n", CLOCKS_AFTER_CAL);
      return 1;
    }
    return 0;
  }

  // one calibration a seed; a seed that ends without done is printed as such, and its sequence must
  // still cover every strobe up to the last clock run
  Noise noise;
  if (!read_noise(options.noise, noise)) return 2;
  for (const Sequence& sequence : noise.sequences) {
    Outcome outcome;
    if (int status = calibrate(options, values, &sequence, noise.step_s, outcome)) return status;
    const double covered_s = (double(sequence.values.size()) - 0.5) * noise.step_s;
    if (outcome.span_s > covered_s) {
      std::fprintf(stderr, "coifa_model_run: seed %ld ran %.4g s after cal rose, past its noise of %.4g s\n",
                   sequence.seed, outcome.span_s, covered_s);
      return 1;
    }
    std::printf("seed %ld code %d cycles %ld done %d range_err %d\n", sequence.seed, outcome.code, outcome.cycles,
                outcome.done ? 1 : 0, outcome.range_err ? 1 : 0);
  }
  return 0;
}
