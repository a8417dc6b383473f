// Logic testbench driver

#include <memory>

#include "Vtb_logic.h"
#include "verilated.h"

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
