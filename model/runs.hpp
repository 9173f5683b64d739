// ---------------------------------------------------------------- runs.hpp  cold start, steps, drift and comparison

#pragma once

#include "loop.hpp"
#include "parameters.hpp"

#include <memory>
#include <string>
#include <vector>

namespace model {

// ---------------------------------------------------------------- cold start
struct RegisterWrite {
    std::uint8_t address;
    std::uint32_t data;
};

struct ColdStart {
    bool locked = false;
    double release = 0;         // reset released, s
    double lock_time = 0;       // from release to the lock flag, s
    bool injection = false;     // injection on when the flag rose
    bool pump_seen = false;     // a pump-lock cycle was recorded
    int pump_band = 0;          // band, gain and current in the last pump-lock cycle
    int pump_gain = 0;
    double pump_control = 0;
};

// Chip logic from power-on reset at one rate code, until the lock flag or the limit
std::unique_ptr<Loop> make_chip_loop(const Parameters& parameters);
ColdStart cold_start(Loop& loop, int rate, double limit, const std::vector<RegisterWrite>& writes = {});

// Chip status word and its fields
struct Status {
    bool lock;
    bool lock_lost;
    bool reference_lost;
    bool failure;
    int state;
    int band;
    int code;
    int align;
};
Status read_status(Loop& loop);
void release_reset(Loop& loop, int rate, const std::vector<RegisterWrite>& writes = {});

// Loop bandwidth with the pump alone, from the pump current and the ring gain at the pump-lock point
double pump_bandwidth(const Parameters& parameters, const ColdStart& start, int ratio);

// ---------------------------------------------------------------- responses after lock
enum class StepKind { phase, frequency };

struct Response {
    std::vector<double> error;  // divider minus reference at each edge after the step, s
    int band = 0;
    int code = 0;
    int align = 0;
};

Response step_from_lock(Loop& loop, StepKind kind, double size, int cycles);

// Tracking logic preset as the transistor run presets it, locked by the pulses alone, then stepped
struct TransistorState {
    TrackingSetting setting;
    int settle_cycles = 400;
};
Response step_from_state(const Parameters& parameters, const TransistorState& state, double phase_step, int cycles);

// ---------------------------------------------------------------- drift
struct DriftResult {
    int slips = 0;
    int drops = 0;
    bool locked = false;
};

// Lock at one end of the sweep, then temperature and both supplies ramp to the other end in the duration
DriftResult drift_run(const Parameters& parameters, int rate, bool rising_temperature, double duration);

// Slips counted as whole ring cycles gained or lost against the reference between two edges
int count_slips(const std::vector<ReferenceRecord>& records, std::size_t from, std::size_t to, double period);

// Slips while the lock flag is high, from a first edge on
int count_locked_slips(const std::vector<ReferenceRecord>& records, std::size_t from, double period);

// Transistor response as `cycle error_ps` lines
std::vector<double> read_response(const std::string& path);

}  // namespace model
