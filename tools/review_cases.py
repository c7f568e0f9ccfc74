"""Review case figures"""

import math

import numpy as np
from scipy.optimize import brentq

# Units are kohm, fF and ps, so that one kohm times one fF is one ps.

# Row 22 star, one branch per load from the driving point
STAR_RESISTANCES = (4.0, 1.2, 0.2)
STAR_CAPACITANCES = (100.0, 50.0, 50.0)
STAR_RAMP = 50.0
STAR_DIP = -0.22

# Row 27 line, one resistor into the load with nothing at the driver
LINE_RESISTANCE = 1.0
LINE_CAPACITANCE = 50.0

# Tolerance of the m3* check in the design review's row 18
M3_TOLERANCE = 0.01

# Hankel determinants below this share of their larger term are roundoff
ROUNDOFF = 1e-12

# Crossing search grid, points over ten slowest time constants
GRID_POINTS = 200001
SETTLING = 10.0


def branches(resistances, capacitances):
    """Resistances and capacitances of a star, checked."""
    resistances = np.asarray(resistances, dtype=float)
    capacitances = np.asarray(capacitances, dtype=float)
    if resistances.ndim != 1 or resistances.size == 0 or resistances.shape != capacitances.shape:
        raise ValueError(f"a star needs one resistance and one capacitance a branch, got {resistances.shape} and {capacitances.shape}")
    if not (np.all(np.isfinite(resistances)) and np.all(np.isfinite(capacitances))):
        raise ValueError("a branch value is not a finite number")
    if np.any(resistances <= 0) or np.any(capacitances <= 0):
        raise ValueError("every branch needs a positive resistance and capacitance")
    return resistances, capacitances


def time_constants(resistances, capacitances):
    resistances, capacitances = branches(resistances, capacitances)
    return resistances * capacitances


def admittance_moments(resistances, capacitances):
    """y1 to y4 of a star, each branch adding C s / (1 + s tau)."""
    resistances, capacitances = branches(resistances, capacitances)
    taus = resistances * capacitances
    return np.array([np.sum(capacitances * (-taus) ** order) for order in range(4)])


def load_moments(tau):
    """m0* to m3* at the load of a branch with time constant tau."""
    return np.array([(-tau) ** order for order in range(4)])


def hankel_terms(y):
    y1, y2, y3, y4 = y
    return (y1 * y3, y2 * y2), (y2 * y4, y3 * y3)


def normalised(first, second):
    """A difference divided by the larger of its two terms, NaN for 0/0."""
    larger = max(abs(first), abs(second))
    if larger == 0:
        return math.nan
    return (first - second) / larger


def is_degenerate(y):
    ratios = [normalised(first, second) for first, second in hankel_terms(y)]
    return not all(abs(ratio) >= ROUNDOFF for ratio in ratios)


def pade_poles(y):
    """Poles of the [1/2] Padé of Y(s)/s, slower first."""
    if is_degenerate(y):
        raise ValueError(f"the net has fewer than two poles (Hankel terms {hankel_terms(y)})")
    y1, y2, y3, y4 = y
    determinant = y1 * y3 - y2 * y2
    a1 = (y2 * y3 - y1 * y4) / determinant
    a2 = (y2 * y4 - y3 * y3) / determinant
    poles = np.roots([a2, a1, 1.0])
    if np.any(np.iscomplex(poles)) or np.any(poles.real >= 0):
        raise ValueError(f"the Padé poles {poles} are not real and negative")
    return np.sort(poles.real)[::-1]


def partial_pade(poles, moments):
    """Direct term and residues of the [2/2] transfer that match m0*, m1* and m2*."""
    poles = np.asarray(poles, dtype=float)

    # Solve for r_i = k_i / p_i
    matrix = np.array([1.0 / poles, 1.0 / poles**2])
    shares = np.linalg.solve(matrix, [-moments[1], -moments[2]])

    direct = moments[0] + np.sum(shares)
    return direct, shares * poles


def predicted_m3(poles, residues):
    poles = np.asarray(poles, dtype=float)
    return -np.sum(residues / poles**4)


# Waveforms of the [2/2] model, zero before the step

def model_step(t, direct, poles, residues):
    t = np.asarray(t, dtype=float)
    after = np.maximum(t, 0.0)[..., None]
    shares = residues / poles
    value = direct + np.sum(shares * np.expm1(poles * after), axis=-1)
    return np.where(t >= 0, value, 0.0)


def model_step_integral(t, direct, poles, residues):
    t = np.asarray(t, dtype=float)
    after = np.maximum(t, 0.0)[..., None]
    shares = residues / poles
    value = direct * after[..., 0] + np.sum(shares * (np.expm1(poles * after) / poles - after), axis=-1)
    return np.where(t >= 0, value, 0.0)


# Exact waveforms of one RC branch

def exact_step(t, tau):
    t = np.asarray(t, dtype=float)
    return np.where(t >= 0, -np.expm1(-np.maximum(t, 0.0) / tau), 0.0)


def exact_step_integral(t, tau):
    t = np.asarray(t, dtype=float)
    after = np.maximum(t, 0.0)
    return np.where(t >= 0, after + tau * np.expm1(-after / tau), 0.0)


def ramp(step_integral, duration):
    """Response to a 0 to 1 ramp of the given duration, from the step's integral."""
    if not duration > 0:
        raise ValueError(f"a ramp needs a positive duration, got {duration}")
    return lambda t: (step_integral(t) - step_integral(np.asarray(t, dtype=float) - duration)) / duration


def ramp_slope(step, duration):
    if not duration > 0:
        raise ValueError(f"a ramp needs a positive duration, got {duration}")
    return lambda t: (step(t) - step(np.asarray(t, dtype=float) - duration)) / duration


# Crossings and extremes

def crossings(function, level, end):
    """Every time in [0, end] where a waveform that is zero before time zero passes level."""
    times = np.linspace(0.0, end, GRID_POINTS)
    values = function(times) - level

    # Prepend the value before time zero, so a jump at zero counts
    times = np.concatenate([[0.0], times])
    values = np.concatenate([[-level], values])

    below = values < 0
    found = []
    for index in np.flatnonzero(below[:-1] != below[1:]):
        start, stop = times[index], times[index + 1]
        if start == stop:
            found.append(start)
        else:
            found.append(brentq(lambda t: float(function(t)) - level, start, stop, xtol=1e-12, rtol=1e-14))
    return found


def first_crossing(function, level, end):
    found = crossings(function, level, end)
    if not found:
        raise ValueError(f"the waveform never reaches {level} before {end} ps")
    return found[0]


def lowest_value(function, slope, end):
    times = np.linspace(0.0, end, GRID_POINTS)
    candidates = [float(np.min(function(times)))]
    candidates += [float(function(t)) for t in crossings(slope, 0.0, end)]
    return min(candidates)


def step_delay(step, end):
    return first_crossing(step, 0.5, end)


def step_slew(step, end):
    return first_crossing(step, 0.8, end) - first_crossing(step, 0.2, end)


# Row 22, the star

def star_loads(resistances, capacitances):
    """Per load: true and predicted m3*, both divided differences and the [2/2] terms."""
    taus = time_constants(resistances, capacitances)
    poles = pade_poles(admittance_moments(resistances, capacitances))
    loads = []
    for tau in taus:
        moments = load_moments(tau)
        direct, residues = partial_pade(poles, moments)
        loads.append({"tau": tau, "direct": direct, "residues": residues, "true_m3": moments[3],
                      "predicted_m3": predicted_m3(poles, residues)})

    # Divide each difference by the net's largest |m3*| and by the load's own
    largest = max(abs(load["true_m3"]) for load in loads)
    for load in loads:
        difference = abs(load["predicted_m3"] - load["true_m3"])
        load["net_ratio"] = difference / largest
        load["own_ratio"] = difference / abs(load["true_m3"])
        load["floor_to_keep"] = difference / M3_TOLERANCE
        load["largest_m3"] = largest
    return poles, loads


def star_waveforms(poles, load, end):
    """Step delay and slew of a load's [2/2] model and of the exact branch."""
    model = lambda t: model_step(t, load["direct"], poles, load["residues"])
    exact = lambda t: exact_step(t, load["tau"])
    return {
        "model_delay": step_delay(model, end), "exact_delay": step_delay(exact, end),
        "model_slew": step_slew(model, end), "exact_slew": step_slew(exact, end),
    }


def ramp_dip(poles, load, duration, end):
    step = lambda t: model_step(t, load["direct"], poles, load["residues"])
    integral = lambda t: model_step_integral(t, load["direct"], poles, load["residues"])
    return lowest_value(ramp(integral, duration), ramp_slope(step, duration), end + duration)


def ramp_for_dip(poles, load, dip, end, shortest=1.0, longest=200.0):
    return brentq(lambda duration: ramp_dip(poles, load, duration, end) - dip, shortest, longest, xtol=1e-9)


# Row 27, the line

def line_moments(resistance, capacitance):
    return np.array([capacitance, -resistance * capacitance**2, resistance**2 * capacitance**3,
                     -resistance**3 * capacitance**4])


def order_ratio(y, time_constants):
    """y2 against y1 times the net's largest RC product, zero for a lone capacitor."""
    return y[1] / (y[0] * max(time_constants))


def pi_load(y):
    """Near capacitance, far capacitance and resistance from y1, y2 and y3."""
    y1, y2, y3 = y[:3]
    return y1 - y2**2 / y3, y2**2 / y3, -y3**2 / y2**3


def main():
    print("Row 22: star of 4 kohm into 100 fF, 1.2 kohm into 50 fF and 200 ohm into 50 fF")
    print("  solving the Padé poles and each load's [2/2] transfer")
    poles, loads = star_loads(STAR_RESISTANCES, STAR_CAPACITANCES)
    end = SETTLING * max(load["tau"] for load in loads)
    print(f"  Padé time constants: {-1 / poles[0]:.1f} ps and {-1 / poles[1]:.1f} ps")
    print(f"  largest |m3*| of the net: {loads[0]['largest_m3']:.4g} ps^3")
    for load in loads:
        name = f"{load['tau']:.0f} ps load"
        print(f"  finding the step crossings at the {name}")
        waveforms = star_waveforms(poles, load, end)
        delay_error = (waveforms["model_delay"] - waveforms["exact_delay"]) / waveforms["exact_delay"]
        print(f"  {name}, true m3*: {load['true_m3']:.4g} ps^3")
        print(f"  {name}, [2/2] predicted m3*: {load['predicted_m3']:.4g} ps^3")
        print(f"  {name}, predicted over true m3*: {load['predicted_m3'] / load['true_m3']:.2f}")
        print(f"  {name}, m3* difference over the net's largest |m3*|: {100 * load['net_ratio']:.2f} %")
        print(f"  {name}, m3* difference over its own |m3*|: {100 * load['own_ratio']:.3g} %")
        if load["own_ratio"] > M3_TOLERANCE:
            print(f"  {name}, smallest absolute floor that passes it at {100 * M3_TOLERANCE:.0f} %: {load['floor_to_keep']:.3g} ps^3")
        print(f"  {name}, direct term k0: {load['direct']:.3f}")
        print(f"  {name}, 20-80 % step slew: {waveforms['model_slew']:.1f} ps [2/2], {waveforms['exact_slew']:.1f} ps exact")
        print(f"  {name}, 50 % step delay: {waveforms['model_delay']:.2f} ps [2/2], {waveforms['exact_delay']:.2f} ps exact")
        print(f"  {name}, 50 % step delay error: {100 * delay_error:.1f} %")

    middle = loads[1]
    print(f"  finding the lowest voltage at the {middle['tau']:.0f} ps load for ramps")
    dip = ramp_dip(poles, middle, STAR_RAMP, end)
    print(f"  {middle['tau']:.0f} ps load, lowest voltage for a {STAR_RAMP:.0f} ps ramp: {dip:.3f} V")
    duration = ramp_for_dip(poles, middle, STAR_DIP, end)
    print(f"  {middle['tau']:.0f} ps load, ramp that dips to {STAR_DIP:.2f} V: {duration:.1f} ps")

    print("Row 27: 1 kohm into 50 fF with no capacitor at the driver")
    y = line_moments(LINE_RESISTANCE, LINE_CAPACITANCE)
    for order, (value, unit) in enumerate(zip(y, ("fF", "fF ps", "fF ps^2", "fF ps^3")), start=1):
        print(f"  y{order}: {value:.6g} {unit}")
    (first, second), (third, fourth) = hankel_terms(y)
    print(f"  y1 y3 - y2^2: {first - second:.6g} fF^2 ps^2, over its larger term: {normalised(first, second):.3g}")
    print(f"  y2 y4 - y3^2: {third - fourth:.6g} fF^2 ps^4, over its larger term: {normalised(third, fourth):.3g}")
    print(f"  y2 over y1 times the largest RC product: {order_ratio(y, [LINE_RESISTANCE * LINE_CAPACITANCE]):.3f}")
    print(f"  50 % step wire delay lost at order zero: {LINE_RESISTANCE * LINE_CAPACITANCE * math.log(2):.1f} ps")
    near, far, resistance = pi_load(y)
    print(f"  pi load near capacitance: {near:.6g} fF")
    print(f"  pi load far capacitance: {far:.6g} fF, {far - LINE_CAPACITANCE:.3g} fF from C")
    print(f"  pi load resistance: {resistance:.6g} kohm, {resistance - LINE_RESISTANCE:.3g} kohm from R")


if __name__ == "__main__":
    main()
