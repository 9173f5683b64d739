// ---------------------------------------------------------------- loop.cpp  event-driven loop around the logic

#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace model {

Loop::Loop(const Parameters& parameters, std::unique_ptr<Logic> logic, double reference_period)
    : parameters_(&parameters), logic_(std::move(logic)), ring_(parameters.tune, parameters.blocks),
      period_(reference_period)
{
    // Both resets fall once at time zero, since an asynchronous reset acts on its edge
    inputs_.reset_n = true;
    inputs_.presetn = true;
    evaluate();
    inputs_.reset_n = false;
    inputs_.presetn = false;
    evaluate();
    lock_changes_.clear();
    schedule(0.5 * pclk_period_, Kind::pclk_rise);
}

// ---------------------------------------------------------------- set-up

void Loop::preset(int band, double code, int ratio)
{
    ring_.preset(band, code);
    ratio_ = ratio;
}

void Loop::set_reset(bool asserted)
{
    inputs_.reset_n = !asserted;
    evaluate();
}

void Loop::set_bus_reset(bool asserted)
{
    inputs_.presetn = !asserted;
    evaluate();
}

void Loop::start_reference(double at)
{
    reference_started_ = true;
    reference_start_ = at;
    reference_index_ = 0;
    schedule_reference();
}

void Loop::step_reference(double at, double shift)
{
    reference_steps_.emplace_back(at, shift);
    if (reference_started_)
        schedule_reference();
}

void Loop::pause_reference(double from, double to)
{
    reference_pauses_.emplace_back(from, to);
    if (reference_started_)
        schedule_reference();
}

void Loop::set_environment(std::function<Environment(double)> environment)
{
    environment_ = std::move(environment);
    update_environment();
}

// ---------------------------------------------------------------- reference edges
// Edges keep the grid of the first edge. A pause drops the edges that fall in it, and a
// step moves every edge from its time on.
double Loop::regular_reference(std::int64_t index) const
{
    return reference_start_ + index * period_;
}

void Loop::schedule_reference()
{
    ++reference_generation_;
    for (;; ++reference_index_) {
        double regular = regular_reference(reference_index_);
        bool paused = false;
        for (const auto& [from, to] : reference_pauses_)
            paused = paused || (regular >= from && regular < to);
        double shift = 0;
        for (const auto& [at, amount] : reference_steps_)
            if (regular >= at)
                shift += amount;
        double time = regular + shift;
        if (paused || time < now_)
            continue;
        schedule(time, Kind::reference_rise, reference_generation_);
        return;
    }
}

void Loop::schedule(double time, Kind kind, std::uint64_t generation)
{
    events_.push({time, order_++, kind, generation});
}

// ---------------------------------------------------------------- running

void Loop::run_until(double time)
{
    while (now_ < time)
        step(time);
}

bool Loop::run_until(const std::function<bool()>& done, double limit)
{
    while (!done()) {
        if (now_ >= limit)
            return false;
        step(limit);
    }
    return true;
}

void Loop::step(double limit)
{
    while (!events_.empty() && events_.top().kind == Kind::reference_rise &&
           events_.top().generation != reference_generation_)
        events_.pop();

    bool event_due = !events_.empty() && events_.top().time <= limit;
    double next = event_due ? events_.top().time : limit;
    double target = 2 * pi * static_cast<double>(milestone_);
    double dt = ring_.time_to(target, next - now_);

    if (dt >= 0 && now_ + dt < next) {
        ring_.advance(dt);
        now_ += dt;
        handle_milestone();
        return;
    }
    ring_.advance(next - now_);
    now_ = next;
    if (ring_.phase() >= target)
        handle_milestone();
    if (!event_due)
        return;
    Event event = events_.top();
    events_.pop();
    handle(event);
}

// ---------------------------------------------------------------- ring crossings
// Each whole cycle is a rising zero crossing of p0-n0. The counting clock toggles every
// second crossing, and the divider rises and falls a measured delay after its crossings.
void Loop::handle_milestone()
{
    while (ring_.phase() >= 2 * pi * static_cast<double>(milestone_) - 1e-9) {
        std::int64_t cycle = milestone_++;
        update_environment();

        if (cycle % 2 == 0) {
            inputs_.count = !inputs_.count;
            evaluate();
        }

        divider_count_ += 1;
        if (divider_count_ >= ratio_)
            divider_count_ = 0;
        double delay = parameters_->blocks.divider_delay_at((outputs_.align >> 4) & 7, period_ / ratio_);
        if (divider_count_ == 0)
            schedule(now_ + delay, Kind::divider_rise);
        else if (divider_count_ == ratio_ / 2)
            schedule(now_ + delay, Kind::divider_fall);
    }
}

// ---------------------------------------------------------------- events

void Loop::handle(const Event& event)
{
    update_environment();
    switch (event.kind) {
    case Kind::reference_rise: {
        bool inject = outputs_.inj_en;
        double delay = inject ? pulse_delay() : 0;
        if (inject && pulses_.empty())
            delay += first_pulse_shift_;

        ReferenceRecord record{now_, ring_.phase(), ring_.control_current(), outputs_.band, outputs_.code,
                               outputs_.align, outputs_.gain, ratio_, early_retimed_, outputs_.lock, outputs_.inj_en,
                               outputs_.pump_en};
        references_.push_back(record);

        inputs_.ref = true;
        evaluate();

        // early is retimed by a second flop, and the first flop's sample is read once the divider
        // edges around it are known
        if (early_sample_time_ >= 0)
            early_retimed_ = divider_high_at(early_sample_time_);
        early_sample_time_ = now_ + parameters_->blocks.early_offset;
        inputs_.early = early_retimed_;

        if (!resetting_) {
            up_ = true;
            if (down_) {
                resetting_ = true;
                schedule(now_ + parameters_->blocks.pfd_reset, Kind::pfd_reset);
            }
        }
        update_pump();

        if (inject)
            schedule(now_ + delay, Kind::pulse);
        schedule(now_ + 0.5 * period_, Kind::reference_fall);
        ++reference_index_;
        schedule_reference();
        break;
    }
    case Kind::reference_fall:
        inputs_.ref = false;
        evaluate();
        break;
    case Kind::pclk_rise:
        bus_edge();
        schedule(now_ + 0.5 * pclk_period_, Kind::pclk_fall);
        break;
    case Kind::pclk_fall:
        inputs_.pclk = false;
        evaluate();
        schedule(now_ + 0.5 * pclk_period_, Kind::pclk_rise);
        break;
    case Kind::divider_rise:
        divider_rises_.push_back(now_);
        divider_edges_.push_back(now_);
        if (divider_rises_.size() > 8)
            divider_rises_.pop_front();
        inputs_.div = true;
        evaluate();
        if (divider_shift_ != 0) {
            divider_count_ = ((divider_count_ - divider_shift_) % ratio_ + ratio_) % ratio_;
            divider_shift_ = 0;
        }
        if (!resetting_) {
            down_ = true;
            if (up_) {
                resetting_ = true;
                schedule(now_ + parameters_->blocks.pfd_reset, Kind::pfd_reset);
            }
        }
        update_pump();
        break;
    case Kind::divider_fall:
        divider_falls_.push_back(now_);
        if (divider_falls_.size() > 8)
            divider_falls_.pop_front();
        inputs_.div = false;
        evaluate();
        break;
    case Kind::pfd_reset:
        up_ = false;
        down_ = false;
        resetting_ = false;
        update_pump();
        break;
    case Kind::pulse: {
        const PhaseResponse& response = parameters_->phase_response(ratio_);
        double theta = ring_.theta();
        double gamma = response.gamma(theta);
        ring_.kick(gamma);
        pulses_.push_back({now_, theta, gamma});
        handle_milestone();
        break;
    }
    }
}

bool Loop::divider_high_at(double time) const
{
    double rise = -std::numeric_limits<double>::infinity();
    double fall = -std::numeric_limits<double>::infinity();
    for (double t : divider_rises_)
        if (t <= time)
            rise = std::max(rise, t);
    for (double t : divider_falls_)
        if (t <= time)
            fall = std::max(fall, t);
    return rise > fall;
}

// ---------------------------------------------------------------- pulse timing
// The measured delays hold at the width the phase response was measured with, so another
// width code moves the pulse centre by half the change in width.
double Loop::pulse_delay() const
{
    const Blocks& blocks = parameters_->blocks;
    double delay = blocks.pulse_delay[outputs_.align & 15] + pulse_drift_;
    const auto& header = parameters_->phase_response(ratio_).header();
    auto width = header.find("width");
    if (width != header.end()) {
        int measured = std::atoi(width->second.c_str()) & 3;
        delay += 0.5 * (blocks.pulse_width[outputs_.width & 3] - blocks.pulse_width[measured]);
    }
    return delay;
}

// ---------------------------------------------------------------- logic

void Loop::evaluate()
{
    logic_->evaluate(inputs_);
    apply_outputs();
}

void Loop::apply_outputs()
{
    LogicOutputs next = logic_->outputs();
    if (next.lock != outputs_.lock || lock_changes_.empty())
        lock_changes_.emplace_back(now_, next.lock);
    outputs_ = next;
    ring_.set_band(outputs_.band);
    ring_.set_code(outputs_.code);
    ratio_ = ratio_of_rate(outputs_.rate);
    update_pump();
}

void Loop::update_pump()
{
    const Blocks& blocks = parameters_->blocks;
    double current = 0;
    if (outputs_.pump_en) {
        if (up_)
            current += blocks.pump_up[outputs_.gain & 3];
        if (down_)
            current += blocks.pump_down[outputs_.gain & 3];
    }
    ring_.set_pump(current);
}

void Loop::update_environment()
{
    double scale = 1 + frequency_offset_;
    pulse_drift_ = 0;
    if (environment_) {
        const Drift& drift = parameters_->drift;
        Environment environment = environment_(now_);
        double kelvin = environment.temperature - drift.temperature;
        double vdd = environment.vdd - drift.vdd;
        double vdig = environment.vdig - drift.vdig;
        scale *= 1 + drift.ring_per_kelvin * kelvin + drift.ring_per_vdd * vdd + drift.ring_per_vdig * vdig;
        pulse_drift_ = drift.pulse_per_kelvin * kelvin + drift.pulse_per_vdd * vdd + drift.pulse_per_vdig * vdig;
    }
    ring_.set_scale(scale);
}

// ---------------------------------------------------------------- register bus
// A transfer ends at the rising edge that samples penable and pready high, so pready and
// prdata are read before that edge is evaluated.
void Loop::bus_edge()
{
    LogicOutputs before = outputs_;
    inputs_.pclk = true;
    evaluate();

    if (bus_phase_ == BusPhase::access && before.pready) {
        Transfer& transfer = transfers_.front();
        transfer.done = true;
        transfer.result = before.prdata;
        transfer.error = before.pslverr;
        finished_ = transfer;
        transfers_.pop_front();
        inputs_.psel = false;
        inputs_.penable = false;
        bus_phase_ = BusPhase::idle;
    } else if (bus_phase_ == BusPhase::setup) {
        inputs_.penable = true;
        bus_phase_ = BusPhase::access;
    } else if (bus_phase_ == BusPhase::idle && !transfers_.empty()) {
        const Transfer& transfer = transfers_.front();
        inputs_.psel = true;
        inputs_.penable = false;
        inputs_.pwrite = transfer.write;
        inputs_.paddr = transfer.address;
        inputs_.pwdata = transfer.data;
        bus_phase_ = BusPhase::setup;
    }
    evaluate();
}

void Loop::write(std::uint8_t address, std::uint32_t data)
{
    transfers_.push_back({true, address, data});
    finished_.done = false;
    if (!run_until([this] { return finished_.done; }, now_ + 2e-6))
        throw Error("register write to " + std::to_string(address) + " did not finish in 2 us");
    if (finished_.error)
        throw Error("register write to " + std::to_string(address) + " answered pslverr");
}

std::uint32_t Loop::read(std::uint8_t address, bool* error)
{
    transfers_.push_back({false, address, 0});
    finished_.done = false;
    if (!run_until([this] { return finished_.done; }, now_ + 2e-6))
        throw Error("register read of " + std::to_string(address) + " did not finish in 2 us");
    if (error)
        *error = finished_.error;
    return finished_.result;
}

// ---------------------------------------------------------------- responses

std::vector<double> edge_errors(const std::vector<double>& reference, const std::vector<double>& divider,
                                double period)
{
    std::vector<double> errors;
    for (double time : reference) {
        auto after = std::lower_bound(divider.begin(), divider.end(), time);
        double best = std::numeric_limits<double>::infinity();
        if (after != divider.end())
            best = *after - time;
        if (after != divider.begin() && std::fabs(*(after - 1) - time) < std::fabs(best))
            best = *(after - 1) - time;
        if (!(std::fabs(best) <= 0.5 * period))
            throw Error("no divider edge within half a period of the reference edge at " + std::to_string(time) +
                        " s");
        errors.push_back(best);
    }
    return errors;
}

double response_difference(const std::vector<double>& first, const std::vector<double>& second, double step)
{
    std::size_t cycles = std::min(first.size(), second.size());
    if (cycles < 26)
        throw Error("the responses share " + std::to_string(cycles) + " cycles, at least 26 are needed");
    if (!(std::fabs(step) > 0))
        throw Error("the step is zero");

    auto settled = [cycles](const std::vector<double>& response) {
        double sum = 0;
        for (std::size_t k = cycles - 16; k < cycles; ++k)
            sum += response[k];
        return sum / 16;
    };
    double first_end = settled(first);
    double second_end = settled(second);
    double worst = 0;
    for (std::size_t k = 0; k < cycles; ++k)
        worst = std::max(worst, std::fabs((first[k] - first_end) - (second[k] - second_end)));
    return worst / std::fabs(step);
}

}  // namespace model
