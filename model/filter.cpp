// Loop filter, integrated exactly between events
#include "filter.h"

#include <cmath>

namespace pll {

FilterState Filter::advance(const FilterState& start, double dt, double current, double conductance,
                            double held) const
{
    if (dt <= 0)
        return start;
    const double total = cz_ + cp_;

    // Pump alone: the charge grows linearly and the difference vctl - vz relaxes
    if (conductance == 0) {
        const double tau = r_ * cz_ * cp_ / total;
        const double charge = cp_ * start.vctl + cz_ * start.vz + current * dt;
        const double settled = current * r_ * cz_ / total;
        const double difference = settled + (start.vctl - start.vz - settled) * std::exp(-dt / tau);
        return {(charge + cz_ * difference) / total, (charge - cp_ * difference) / total};
    }

    // Held: x' = A x + b with both eigenvalues real and negative
    const double a11 = -(conductance + 1 / r_) / cp_;
    const double a12 = 1 / (r_ * cp_);
    const double a21 = 1 / (r_ * cz_);
    const double a22 = -1 / (r_ * cz_);
    const double b1 = (current + conductance * held) / cp_;
    const double determinant = a11 * a22 - a12 * a21;
    const double steady1 = (-a22 * b1) / determinant;
    const double steady2 = (a21 * b1) / determinant;
    const double trace = a11 + a22;
    const double root = std::sqrt(trace * trace / 4 - determinant);
    const double l1 = trace / 2 + root;
    const double l2 = trace / 2 - root;
    const double e1 = std::exp(l1 * dt);
    const double e2 = std::exp(l2 * dt);

    // exp(A dt) = (e1 (A - l2) - e2 (A - l1)) / (l1 - l2)
    const double x1 = start.vctl - steady1;
    const double x2 = start.vz - steady2;
    const double m11 = (e1 * (a11 - l2) - e2 * (a11 - l1)) / (l1 - l2);
    const double m12 = (e1 - e2) * a12 / (l1 - l2);
    const double m21 = (e1 - e2) * a21 / (l1 - l2);
    const double m22 = (e1 * (a22 - l2) - e2 * (a22 - l1)) / (l1 - l2);
    return {steady1 + m11 * x1 + m12 * x2, steady2 + m21 * x1 + m22 * x2};
}

FilterState Filter::inject(const FilterState& start, double charge) const
{
    return {start.vctl + charge / cp_, start.vz};
}

}  // namespace pll
