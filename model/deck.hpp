// ---------------------------------------------------------------- deck.hpp  the loop deck's step on the event-driven model

#pragma once

#include "locked.hpp"
#include "parameters.hpp"

#include <string>
#include <vector>

namespace model {

// ---------------------------------------------------------------- deck state
// The locked state of state.txt and what the deck itself showed at its first edges, SI units
struct DeckState {
    LockedState locked;
    double free_period = 0;         // ring period just before the deck's first pulse
    double start_error = 0;         // divider minus reference at the deck's first edge
    double first_theta = 0;         // ring phase at the deck's first pulse, rad
    double first_gamma = 0;         // that pulse's phase advance, rad
    double first_pulse_shift = 0;   // first pulse's delay less one in the loop's rhythm
    double dac_pole = 0;            // code to control current, as ctl followed the code in the deck
    double early_offset = 0;        // early is high when the divider edge leads the reference by more
    int fraction = 0;               // restored below the code, in 1/256
    int restore_edge = 0;           // reference edge that loads the restored level
};

DeckState read_deck_state(const std::string& path);

struct DeckResponse {
    std::vector<double> error;      // divider minus reference at each reference edge, s
    std::vector<int> code;          // the logic's code after each edge
    std::vector<double> theta;      // each pulse's ring phase and advance, rad
    std::vector<double> gamma;
    double gamma_offset = 0;        // moves the probe's response onto the deck's first pulse, rad
};

// The tracking logic and the ring of the event-driven loop, started at the deck's first edge
DeckResponse deck_response(const PhaseResponse& probe, const DeckState& state, int cycles);

// Largest difference of two responses, cycle by cycle, as a share of the step
double largest_difference(const std::vector<double>& model, const std::vector<double>& transistor, double step);

}  // namespace model
