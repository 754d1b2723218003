// Loop filter: R in series with Cz, Cp from vctl to ground, optionally held to vhold
#pragma once

namespace pll {

struct FilterState {
    double vctl = 0;
    double vz = 0;
};

class Filter {
public:
    Filter(double r, double cz, double cp) : r_(r), cz_(cz), cp_(cp) {}

    // Exact solution after dt for a constant current into vctl and, when the
    // conductance is not zero, a pull towards a held level through it
    FilterState advance(const FilterState& start, double dt, double current, double conductance = 0,
                        double held = 0) const;

    // A charge dropped on the vctl node at once
    FilterState inject(const FilterState& start, double charge) const;

    double r() const { return r_; }
    double cz() const { return cz_; }
    double cp() const { return cp_; }

private:
    double r_;
    double cz_;
    double cp_;
};

}  // namespace pll
