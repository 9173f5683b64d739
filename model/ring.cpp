// ---------------------------------------------------------------- ring.cpp  ring phase and its control node

#include "ring.hpp"

#include <algorithm>
#include <cmath>

namespace model {

namespace {

// ---------------------------------------------------------------- five-point Gauss-Legendre
constexpr double node[5] = {-0.9061798459386640, -0.5384693101056831, 0.0, 0.5384693101056831,
                            0.9061798459386640};
constexpr double weight[5] = {0.2369268850561891, 0.4786286704993665, 0.5688888888888889,
                              0.4786286704993665, 0.2369268850561891};

}  // namespace

Ring::Ring(const RingTune& tune, const Blocks& blocks)
    : tune_(&tune), dac_pole_(blocks.dac_pole), ctl_pole_(blocks.ctl_pole)
{
    // Equal poles would make the closed form divide by zero, so one is moved by a part in a million
    if (ctl_pole_ > 0 && std::fabs(dac_pole_ - ctl_pole_) < 1e-6 * dac_pole_)
        ctl_pole_ = dac_pole_ * (1 + 1e-6);
}

void Ring::preset(int band, double code)
{
    band_ = band;
    dac_input_ = tune_->current(code);
    dac_ = dac_input_;
    pump_ = 0;
    control_ = dac_;
}

double Ring::frequency_of(double control) const
{
    return scale_ * tune_->frequency(band_, control);
}

double Ring::frequency() const
{
    return frequency_of(control_);
}

double Ring::theta() const
{
    double theta = std::fmod(phase_, 2 * pi);
    return theta < 0 ? theta + 2 * pi : theta;
}

// ---------------------------------------------------------------- two poles in cascade
// dac:     tau_d * d' = u - d
// control: tau_c * c' = d + p - c
// A control pole of zero leaves the DAC's pole alone, c = d + p.
Ring::Currents Ring::currents_after(double dt) const
{
    double u = dac_input_;
    double p = pump_;
    double decay_dac = std::exp(-dt / dac_pole_);
    if (!(ctl_pole_ > 0)) {
        double dac = u + (dac_ - u) * decay_dac;
        return {dac, dac + p};
    }
    double decay_ctl = std::exp(-dt / ctl_pole_);
    double a = (dac_ - u) * dac_pole_ / (dac_pole_ - ctl_pole_);
    double b = control_ - (u + p) - a;
    return {u + (dac_ - u) * decay_dac, u + p + a * decay_dac + b * decay_ctl};
}

double Ring::phase_after(double dt) const
{
    if (dt <= 0)
        return phase_;
    double shortest = ctl_pole_ > 0 ? std::min(ctl_pole_, dac_pole_) : dac_pole_;
    int pieces = 1 + static_cast<int>(dt / (0.25 * shortest));
    double piece = dt / pieces;
    double cycles = 0;
    for (int k = 0; k < pieces; ++k) {
        double middle = (k + 0.5) * piece;
        for (int j = 0; j < 5; ++j)
            cycles += weight[j] * frequency_of(currents_after(middle + 0.5 * piece * node[j]).control);
    }
    return phase_ + 2 * pi * cycles * 0.5 * piece;
}

void Ring::advance(double dt)
{
    if (dt <= 0)
        return;
    double phase = phase_after(dt);
    Currents next = currents_after(dt);
    phase_ = phase;
    charge_ += pump_ * dt;
    dac_ = next.dac;
    control_ = next.control;
}

// ---------------------------------------------------------------- phase crossing
double Ring::time_to(double target, double limit) const
{
    if (target <= phase_)
        return 0;
    if (phase_after(limit) < target)
        return -1;

    double low = 0;
    double high = limit;
    double f = frequency();
    double t = f > 0 ? std::min(limit, (target - phase_) / (2 * pi * f)) : 0.5 * limit;
    for (int iteration = 0; iteration < 60; ++iteration) {
        double error = phase_after(t) - target;
        if (error < 0)
            low = t;
        else
            high = t;
        if (std::fabs(error) < 1e-12 || high - low < 1e-19)
            break;
        double slope = 2 * pi * frequency_of(currents_after(t).control);
        double next = slope > 0 ? t - error / slope : 0.5 * (low + high);
        t = (next > low && next < high) ? next : 0.5 * (low + high);
    }
    return t;
}

}  // namespace model
