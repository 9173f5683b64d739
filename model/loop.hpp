// ---------------------------------------------------------------- loop.hpp  event-driven loop around the logic

#pragma once

#include "logic.hpp"
#include "parameters.hpp"
#include "ring.hpp"

#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <queue>
#include <vector>

namespace model {

struct Environment {
    double temperature;
    double vdd;
    double vdig;
};

struct ReferenceRecord {
    double time;
    double phase;           // ring phase at the edge, rad
    double control;         // control current, A
    int band;
    int code;
    int align;
    int gain;
    int ratio;
    bool early;             // as the logic sampled it
    bool lock;
    bool inj_en;
    bool pump_en;
};

struct PulseRecord {
    double time;
    double theta;
    double gamma;
};

class Loop {
public:
    Loop(const Parameters& parameters, std::unique_ptr<Logic> logic, double reference_period = 8e-9);

    // ---------------------------------------------------------------- set-up
    void preset(int band, double code, int ratio);
    void set_reset(bool asserted);
    void set_bus_reset(bool asserted);
    void start_reference(double at);
    void step_reference(double at, double shift);
    void pause_reference(double from, double to);
    void set_environment(std::function<Environment(double)> environment);
    void set_frequency_offset(double relative) { frequency_offset_ = relative; }

    // The first pulse after an idle stretch comes this much later than one in the loop's rhythm
    void set_first_pulse_shift(double shift) { first_pulse_shift_ = shift; }

    // Moves the divider's count by whole ring cycles after its next rising edge, positive for later edges
    void shift_divider(int cycles) { divider_shift_ = cycles; }

    // ---------------------------------------------------------------- running
    void run_until(double time);
    bool run_until(const std::function<bool()>& done, double limit);
    void write(std::uint8_t address, std::uint32_t data);
    std::uint32_t read(std::uint8_t address, bool* error = nullptr);

    // ---------------------------------------------------------------- observing
    double time() const { return now_; }
    const Ring& ring() const { return ring_; }
    const LogicOutputs& outputs() const { return outputs_; }
    int ratio() const { return ratio_; }
    double reference_period() const { return period_; }
    const std::vector<ReferenceRecord>& references() const { return references_; }
    const std::vector<double>& divider_edges() const { return divider_edges_; }
    const std::vector<PulseRecord>& pulses() const { return pulses_; }
    const std::vector<std::pair<double, bool>>& lock_changes() const { return lock_changes_; }
    double pulse_delay() const;

private:
    enum class Kind {
        reference_rise,
        reference_fall,
        pclk_rise,
        pclk_fall,
        divider_rise,
        divider_fall,
        pfd_reset,
        pulse,
    };

    struct Event {
        double time;
        std::uint64_t order;
        Kind kind;
        std::uint64_t generation;
        bool operator>(const Event& other) const
        {
            return time != other.time ? time > other.time : order > other.order;
        }
    };

    void schedule(double time, Kind kind, std::uint64_t generation = 0);
    void schedule_reference();
    double regular_reference(std::int64_t index) const;
    void step(double limit);
    void handle(const Event& event);
    void handle_milestone();
    void evaluate();
    void apply_outputs();
    void update_pump();
    void update_environment();
    bool divider_high_at(double time) const;
    void bus_edge();

    const Parameters* parameters_;
    std::unique_ptr<Logic> logic_;
    Ring ring_;
    double period_;
    double pclk_period_ = 10e-9;

    double now_ = 0;
    std::uint64_t order_ = 0;
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events_;

    // reference
    bool reference_started_ = false;
    double reference_start_ = 0;
    std::int64_t reference_index_ = 0;
    std::uint64_t reference_generation_ = 0;
    std::vector<std::pair<double, double>> reference_steps_;
    std::vector<std::pair<double, double>> reference_pauses_;

    // ring and divider
    std::int64_t milestone_ = 1;
    int ratio_ = 20;
    int divider_count_ = 0;
    int divider_shift_ = 0;
    std::deque<double> divider_rises_;
    std::deque<double> divider_falls_;

    // PFD and early flops
    bool up_ = false;
    bool down_ = false;
    bool resetting_ = false;
    double early_sample_time_ = -1;
    bool early_retimed_ = false;

    // drift
    std::function<Environment(double)> environment_;
    double frequency_offset_ = 0;
    double pulse_drift_ = 0;
    double first_pulse_shift_ = 0;

    // logic
    LogicInputs inputs_;
    LogicOutputs outputs_;

    // register bus
    struct Transfer {
        bool write;
        std::uint8_t address;
        std::uint32_t data;
        bool done = false;
        std::uint32_t result = 0;
        bool error = false;
    };
    std::deque<Transfer> transfers_;
    enum class BusPhase { idle, setup, access } bus_phase_ = BusPhase::idle;
    Transfer finished_{};

    // records
    std::vector<ReferenceRecord> references_;
    std::vector<double> divider_edges_;
    std::vector<PulseRecord> pulses_;
    std::vector<std::pair<double, bool>> lock_changes_;
};

// ---------------------------------------------------------------- responses

// Divider-minus-reference edge time at each reference edge, by the nearest divider edge within half a period
std::vector<double> edge_errors(const std::vector<double>& reference, const std::vector<double>& divider,
                                double period);

// Largest difference of two step responses, each taken against the mean of its last 16 cycles, as a share of the step
double response_difference(const std::vector<double>& first, const std::vector<double>& second, double step);

}  // namespace model
