// ---------------------------------------------------------------- logic.hpp  Verilated loop logic behind one interface

#pragma once

#include <cstdint>
#include <memory>

namespace model {

struct LogicInputs {
    bool ref = false;
    bool div = false;
    bool count = false;
    bool reset_n = false;
    bool pclk = false;
    bool presetn = false;
    bool psel = false;
    bool penable = false;
    bool pwrite = false;
    std::uint8_t paddr = 0;
    std::uint32_t pwdata = 0;
    bool early = false;
};

struct LogicOutputs {
    int band = 7;
    int code = 0;
    bool pump_en = false;
    int gain = 0;
    bool inj_en = false;
    int width = 0;
    int align = 0;
    int rate = 2;
    bool lock = false;
    std::uint32_t prdata = 0;
    bool pready = false;
    bool pslverr = false;
};

class Logic {
public:
    virtual ~Logic() = default;
    virtual void evaluate(const LogicInputs& inputs) = 0;
    virtual LogicOutputs outputs() const = 0;
};

// The chip's logic, peglock_logic
std::unique_ptr<Logic> make_chip_logic();

// Tracking alone, as the transistor run holds it: band, align, rate and gain fixed and
// the integral path of peglock_integral with its tracking gain
struct TrackingSetting {
    int band = 0;
    int code = 64;
    int align = 0;
    int rate = 2;
    int width = 1;
    int shift = 3;
    int drop = 2;
    int fraction = 0;        // restored with the code, in 1/256
    int restore_edge = -1;   // reference edge that loads code and fraction, none below 0
};
std::unique_ptr<Logic> make_tracking_logic(const TrackingSetting& setting);

}  // namespace model
