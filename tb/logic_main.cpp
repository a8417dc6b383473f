// Logic testbench driver

#include <algorithm>
#include <cstddef>
#include <memory>
#include <utility>
#include <vector>

#include "Vtb_logic.h"
#include "Vtb_logic__Dpi.h"
#include "verilated.h"

namespace {

// Combined channel: its step response and the source's changes, oldest first from `oldest`
std::vector<double> combined_step;
std::vector<std::pair<int, double>> changes;
size_t oldest = 0;
double held = 0.0;
double previous = 0.0;

}  // namespace

void combined_step_set(int index, double value) {
  if (index >= static_cast<int>(combined_step.size())) combined_step.resize(index + 1, 0.0);
  combined_step[index] = value;
}

// y[n + 1] = s[N - 1] x[hold] + sum s[latest - m] dx[m] over the changes in (hold, latest]
double combined_sample(int sample, int delay, double source, svBit enabled) {
  const int latest = sample + 1 - delay;
  const int hold = latest - static_cast<int>(combined_step.size()) + 1;
  double sum = 0.0;

  // Fold the changes behind the window into the held level
  while (oldest < changes.size() && changes[oldest].first <= hold) held += changes[oldest++].second;

  // Drop the folded changes now and then
  if (oldest > (1u << 16)) {
    changes.erase(changes.begin(), changes.begin() + static_cast<std::ptrdiff_t>(oldest));
    oldest = 0;
  }

  // Sum the changes inside the window
  if (enabled && !combined_step.empty()) {
    const auto first = changes.begin() + static_cast<std::ptrdiff_t>(oldest);
    const auto last = std::upper_bound(first, changes.end(), latest,
                                       [](int limit, const std::pair<int, double>& change) {
                                         return limit < change.first;
                                       });
    sum = combined_step.back() * held;
    for (auto change = first; change != last; ++change) {
      sum += combined_step[latest - change->first] * change->second;
    }
  }

  // Record this sample's change of the source
  if (source != previous) changes.emplace_back(sample, source - previous);
  previous = source;
  return sum;
}

int main(int argc, char** argv) {
  const std::unique_ptr<VerilatedContext> context{new VerilatedContext};
  context->commandArgs(argc, argv);
  const std::unique_ptr<Vtb_logic> top{new Vtb_logic{context.get()}};

  // Toggle the sample clock, one period a model step of UI/16
  top->clk_i = 0;
  top->eval();
  while (!context->gotFinish()) {
    top->clk_i = 1;
    top->eval();
    top->clk_i = 0;
    top->eval();
  }
  top->final();
  return 0;
}
