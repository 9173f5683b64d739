// ---------------------------------------------------------------- ring.hpp  ring phase and its control node

#pragma once

#include "parameters.hpp"

namespace model {

class Ring {
public:
    Ring(const RingTune& tune, const Blocks& blocks);

    // Settles both poles at a code with the pump idle
    void preset(int band, double code);

    void set_band(int band) { band_ = band; }
    void set_code(int code) { dac_input_ = tune_->current(code); }
    void set_pump(double current) { pump_ = current; }
    void set_scale(double scale) { scale_ = scale; }

    // Injection pulse at the present phase
    double theta() const;
    void kick(double radians) { phase_ += radians; }

    void advance(double dt);
    double phase_after(double dt) const;

    // Time from now until the phase reaches target, or a negative number if not within limit
    double time_to(double target, double limit) const;

    double phase() const { return phase_; }
    double frequency() const;
    double control_current() const { return control_; }
    double dac_current() const { return dac_; }
    double pump_current() const { return pump_; }
    double pump_charge() const { return charge_; }
    int band() const { return band_; }

private:
    struct Currents {
        double dac;
        double control;
    };

    Currents currents_after(double dt) const;
    double frequency_of(double control) const;

    const RingTune* tune_;
    double dac_pole_;
    double ctl_pole_;

    int band_ = 0;
    double phase_ = 0;
    double dac_ = 0;
    double control_ = 0;
    double dac_input_ = 0;
    double pump_ = 0;
    double scale_ = 1;
    double charge_ = 0;
};

}  // namespace model
