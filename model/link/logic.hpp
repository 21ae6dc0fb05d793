#pragma once

#include <cstdint>
#include <memory>

namespace atrem {

// ports of atrem_logic, copied in and out around each evaluation
class Logic {
public:
    virtual ~Logic() = default;
    virtual void eval(bool wclk, bool clk200) = 0;

    bool rst_n = false;
    bool idle = false;
    uint32_t word = 0;
    int reg_addr = 0;
    int reg_wdata = 0;
    bool reg_we = false;
    bool cmp_q = false;

    int reg_rdata = 0;
    int data16 = 0;
    int tap = 0;
    int trim = 0;
    int dcc = 0;
    bool park = false;
    bool zcal_en = false;
    int cmp_sel = 0;
    bool cmp_swap = false;
    bool cmp_strobe = false;
};

// The trained build has bypass, both overrides and PRBS7 as reset values.
const int trained_trim = 21;
const int trained_dcc = 30;

std::unique_ptr<Logic> make_logic(bool trained);

}
