# ============================================================================
# iq_gain.py  gain, intercept and noise of julquad_iq
# ============================================================================

import math

import numpy as np

from julquad import model
from julquad.records import RecordError
from julquad.switching import MINIMUM_POINTS, check_window, fourier_weights

PHASES = ("ph0", "ph90", "ph180", "ph270")
PATHS = ("i", "q")

# Direct and crossed phase of each path's quad
PATH_PHASES = {"i": ("ph0", "ph180"), "q": ("ph270", "ph90")}

HARMONICS = (1, 3, 5)
POINTS = 512
GAP_FLOOR = 0.05

# Largest image weight of the switching functions against the wanted one
IMAGE_WEIGHT_LIMIT = 0.01


# ----------------------------------------------------------------------------
# Switching functions
# ----------------------------------------------------------------------------

def phase_shares(conductance, floor=GAP_FLOOR):
    """Share of the Cc current that each phase's switches carry, sample by sample.

    conductance is a (4, n) array over whole LO periods, in ring order. While
    two phases conduct, the current divides as their conductances. While
    every switch lies under floor times the peak, the Cc nodes hold the
    charge, and the phase that conducts next takes it, so those samples get
    that phase's shares.
    """
    conductance = np.asarray(conductance, dtype=float)
    if conductance.ndim != 2 or conductance.shape[0] != len(PHASES):
        raise RecordError("phase conductances must be a 4-row array")
    if not np.all(np.isfinite(conductance)) or np.any(conductance < 0):
        raise RecordError("a phase conductance is negative or not finite")
    total = conductance.sum(axis=0)
    peak = total.max()
    if not peak > 0:
        raise RecordError("no switch conducts in the record")

    conducting = np.flatnonzero(total >= floor * peak)
    samples = np.arange(total.size)
    taker = conducting[np.searchsorted(conducting, samples) % conducting.size]
    return conductance[:, taker] / total[taker]


def path_functions(shares):
    """s(t) of each path, direct share less crossed share."""
    index = {phase: row for row, phase in enumerate(PHASES)}
    return {path: shares[index[direct]] - shares[index[crossed]]
            for path, (direct, crossed) in PATH_PHASES.items()}


def switching_functions(time, gates, conductance, f_lo, start, periods, points=POINTS):
    """Each path's s(t) over one LO period, averaged over whole periods from start.

    gates maps each phase to its gate voltage record on time, and conductance
    is one switch's g(v).
    """
    if points < MINIMUM_POINTS:
        raise RecordError(f"{points} points per period, at least {MINIMUM_POINTS} needed")
    if periods < 1 or periods != int(periods):
        raise RecordError(f"{periods} is not a whole number of periods")
    periods = int(periods)
    check_window(time, start, periods, f_lo)

    grid = start + np.arange(periods * points) / (points * f_lo)
    rows = np.array([conductance(np.interp(grid, time, gates[phase])) for phase in PHASES])
    functions = path_functions(phase_shares(rows))
    return {path: values.reshape(periods, points).mean(axis=0)
            for path, values in functions.items()}


def path_weights(functions):
    """Fourier weights c_k of each path's switching function, one time origin."""
    return {path: fourier_weights(functions[path], HARMONICS) for path in PATHS}


def conversion(weights):
    """Each path's IF current per RF current at fLO + fIF, conj(c_1)/2."""
    return np.array([np.conj(weights[path][1]) / 2.0 for path in PATHS])


# ----------------------------------------------------------------------------
# Paths at the IF
# ----------------------------------------------------------------------------

def path_outputs(transfer, a1, weights):
    """IF phasors of both paths per pin volt of a tone at fLO + fIF.

    transfer is the TIA pair's 2x2 transfer at the IF (V/A, output by
    drive) with the running admittance at its inputs.
    """
    return np.asarray(transfer, dtype=complex) @ (a1 * conversion(weights))


def gains_db(outputs):
    if np.any(np.asarray(outputs) == 0):
        raise RecordError("a path has no gain")
    return {path: 20.0 * math.log10(abs(value)) for path, value in zip(PATHS, outputs)}


def gain_error(model_db, transistors_db):
    """Larger of the two paths' model less transistors, in magnitude, and its path."""
    for values in (model_db, transistors_db):
        if set(values) != set(PATHS):
            raise RecordError("a gain of each path is needed")
    differences = {path: model_db[path] - transistors_db[path] for path in PATHS}
    path = max(PATHS, key=lambda name: abs(differences[name]))
    return abs(differences[path]), path


def positive_side(outputs):
    """I + jQ at +fIF, for IF phasors of the two paths."""
    return outputs[0] + 1j * outputs[1]


# ----------------------------------------------------------------------------
# Noise gain
# ----------------------------------------------------------------------------

def noise_gain(feedback, admittance):
    """Op-amp noise gain of each path, |1 + Zf Y| taken row by row.

    The inputs sit at the op-amp's noise e, so the outputs are (1 + Zf Y) e
    with Y the running admittance (current drawn per volt). The two
    op-amps' noise is uncorrelated and equal, so each row adds in power.
    """
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.shape != (2, 2):
        raise RecordError("the running admittance is not a 2x2 matrix")
    gain = np.eye(2) + feedback * admittance
    return np.sqrt(np.sum(np.abs(gain) ** 2, axis=1))


# ----------------------------------------------------------------------------
# Noise folding
# ----------------------------------------------------------------------------

def sideband_weights(weights, transfer):
    """Power of each sideband at +fIF of I + jQ against that of fLO + fIF.

    Returns {(k, side): weight} for k fLO + side fIF. A current at the upper
    sideband reaches each path as conj(c_k)/2 and at the lower as c_k/2
    (conjugate phase). With ideal 25% phases fLO + fIF, 3 fLO - fIF and
    5 fLO + fIF land on +fIF with weights 1, 1/9 and 1/25. The other three
    land on -fIF, which the complex receiver removes, and keep only the
    image rejection's residue here.
    """
    transfer = np.asarray(transfer, dtype=complex)
    found = {}
    for harmonic in HARMONICS:
        coefficient = np.array([weights[path][harmonic] for path in PATHS])
        for side, currents in ((1, np.conj(coefficient) / 2.0), (-1, coefficient / 2.0)):
            found[harmonic, side] = abs(positive_side(transfer @ currents)) ** 2
    wanted = found[1, 1]
    if not wanted > 0:
        raise RecordError("fLO + fIF does not reach +fIF of I + jQ")
    if found[1, -1] > IMAGE_WEIGHT_LIMIT * wanted:
        raise RecordError(f"the image lands on +fIF at {found[1, -1] / wanted:.3g} of the "
                          f"wanted channel, so the paths' switching functions are swapped")
    return {key: value / wanted for key, value in found.items()}


def complex_noise(sidebands, rf_density, a1, tia_output, outputs):
    """Input noise (V^2/Hz at the pins) of the complex output, RF side and TIAs.

    rf_density holds the density of i_d at fLO, 3 fLO and 5 fLO. The TIA
    output densities of the two paths add in I + jQ, whose signal is the sum
    of both paths, so each path's own TIA noise counts half as much as in
    that path alone. Their correlation through the cross admittance is left
    out.
    """
    for harmonic in HARMONICS:
        if not rf_density.get(harmonic, 0) > 0:
            raise RecordError(f"no positive RF-side noise density at {harmonic} fLO")
    if len(tia_output) != 2 or not all(value > 0 for value in tia_output):
        raise RecordError("no positive TIA output noise density of both paths")
    rf = sum(weight * rf_density[harmonic]
             for (harmonic, _), weight in sidebands.items()) / abs(a1) ** 2
    tia = sum(tia_output) / abs(positive_side(outputs)) ** 2
    return rf, tia


def path_noise(weights, path, rf_density, a1, tia_output, output):
    """Input noise of one path alone, as the 50% mixer's model counts it."""
    coefficients = weights[path]
    fundamental = abs(coefficients[1])
    folding = {harmonic: abs(coefficients[harmonic]) ** 2 / fundamental ** 2
               for harmonic in (3, 5)}
    conversion_factor = fundamental / 2.0
    transimpedance = abs(output) / (abs(a1) * conversion_factor)
    return model.input_noise(conversion_factor, folding, rf_density, a1, tia_output,
                             transimpedance)


# ----------------------------------------------------------------------------
# Third-order intercept
# ----------------------------------------------------------------------------

def path_gain(transfers, a1, weights, path):
    """Pin-to-IF gain of one path against IF frequency, from the tabled transfers."""
    row = PATHS.index(path)

    def gain(frequency):
        for point, transfer in transfers.items():
            if math.isclose(point, frequency, rel_tol=1e-6):
                return abs(path_outputs(transfer, a1, weights)[row])
        raise RecordError(f"the TIA pair was not run at {frequency:g} Hz")

    return gain


def path_intercept(transfers, a1, a3, weights, path, products, product_tones):
    """Worst input intercept of one path (pin amplitude) and its product frequency."""
    gain = path_gain(transfers, a1, weights, path)
    return model.worst(model.product_intercepts(a1, a3, gain, products, product_tones))


def worst_path(values):
    """Lower of the two paths' values, and its path."""
    if set(values) != set(PATHS):
        raise RecordError("a value of each path is needed")
    path = min(PATHS, key=lambda name: values[name])
    return values[path], path
