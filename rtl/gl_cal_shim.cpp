//------------------------------------------------------------------------------
// gl_cal_shim.cpp   d_cosim interface of the Verilated gl_cal_cosim
//------------------------------------------------------------------------------
// d_cosim cannot take back a step of the co-simulation. When XSPICE abandons a time step after an
// output change was posted, the posted event is dropped with the step, while a shim that sends only
// changes believes it delivered: the output then stays wrong for good (seen as a calibration that
// finished in the logic and never raised ready in the circuit). This shim sends every output again
// on each rising edge of clk, so a dropped change is delivered one cycle later; d_cosim posts only
// the bits that differ from what the circuit holds. Its state is per instance, so each transient
// starts from the outputs that d_cosim starts with (all low).

#include <cstdint>

#include "verilated.h"
#include "Vlng.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

namespace {

// din[10:0] and dout[12:0], listed MSB first on the d_cosim instance
constexpr unsigned kInputs  = 11;
constexpr unsigned kOutputs = 13;
constexpr unsigned kClkBit  = 0;

struct Shim {
  VerilatedContext *context;
  Vlng             *top;
  uint32_t          sent;       // outputs as last sent
  bool              resend;     // a rising clk edge arrived since the last step
};

void accept_input(co_info *info, unsigned int index, Digital_t *value)
{
  Shim *shim = static_cast<Shim *>(info->handle);

  // two-state logic: an unknown input keeps the last value
  if (index >= kInputs || value->state == UNKNOWN)
    return;

  const unsigned bit  = kInputs - 1 - index;
  const uint32_t mask = 1u << bit;
  const uint32_t old  = shim->top->din;
  const uint32_t now  = value->state == ONE ? (old | mask) : (old & ~mask);

  shim->top->din = now;
  if (bit == kClkBit && !(old & mask) && (now & mask))
    shim->resend = true;
}

void step(co_info *info)
{
  Shim *shim = static_cast<Shim *>(info->handle);

  shim->top->eval();

  const uint32_t out = shim->top->dout;
  for (unsigned index = 0; index < kOutputs; ++index) {
    const unsigned bit = kOutputs - 1 - index;
    const bool     now = (out >> bit) & 1u;
    const bool     was = (shim->sent >> bit) & 1u;
    if (shim->resend || now != was) {
      Digital_t value = {now ? ONE : ZERO, STRONG};
      (*info->out_fn)(info, index, &value);
    }
  }
  shim->sent   = out;
  shim->resend = false;
}

void cleanup(co_info *info)
{
  Shim *shim = static_cast<Shim *>(info->handle);

  if (!shim)
    return;
  shim->top->final();
  delete shim->top;
  delete shim->context;
  delete shim;
  info->handle = nullptr;
}

}  // namespace

extern "C" void Cosim_setup(co_info *info)
{
  Shim *shim    = new Shim;
  shim->context = new VerilatedContext;
  shim->top     = new Vlng{shim->context};
  shim->sent    = 0;
  shim->resend  = false;

  info->handle      = shim;
  info->in_count    = kInputs;
  info->out_count   = kOutputs;
  info->inout_count = 0;
  info->in_fn       = accept_input;
  info->step        = step;
  info->cleanup     = cleanup;

  // the Verilated model acts only on an input change
  info->method = After_input;
}
