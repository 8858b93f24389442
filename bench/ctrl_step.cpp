// ============================================================================
// ctrl_step.cpp   rudq_ctrl as a C library for the benches
// ============================================================================

#include <cstdint>

#include "Vrudq_ctrl.h"
#include "verilated.h"

// ----------------------------------------------------------------------------
// One instance of the Verilated logic, evaluated at the analog time points
// ----------------------------------------------------------------------------
// The bench samples the logic's inputs at every accepted time point and calls
// ctrl_eval with their levels; the model finds its own clock and reset edges
// between two calls. The outputs come back packed as code[5:0], hold at bit 6,
// done at bit 7 and range_err at bit 8, the order of rudq_ctrl_cosim.

struct Ctrl {
    VerilatedContext context;
    Vrudq_ctrl model{&context};
};

extern "C" {

void *ctrl_new() {
    return new Ctrl;
}

void ctrl_free(void *handle) {
    delete static_cast<Ctrl *>(handle);
}

uint32_t ctrl_eval(void *handle, int clk_ctrl, int rst_n, int start, int pd, int onset) {
    Vrudq_ctrl &model = static_cast<Ctrl *>(handle)->model;
    model.clk_ctrl = clk_ctrl != 0;
    model.rst_n    = rst_n != 0;
    model.start    = start != 0;
    model.pd       = pd != 0;
    model.onset    = onset != 0;
    model.eval();
    return uint32_t(model.code) | uint32_t(model.hold) << 6 | uint32_t(model.done) << 7
           | uint32_t(model.range_err) << 8;
}

}
