"""Coupled differential stripline from retimer to VCSEL driver: RLGC model, S-parameters and SPICE ladder."""

from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
import scipy.optimize
import skrf

LIGHT_SPEED = 299_792_458.0
REFERENCE_OHMS = 100.0
PAD_FARAD = 150e-15


@dataclass(frozen=True)
class Section:
    name: str
    length_mm: float
    zodd_ohm: float
    zeven_ohm: float
    eps_r: float
    tan_delta: float
    rdc_ohm_per_mm: float
    rskin_ohm_per_mm: float
    shunt_farad: float
    cells: int


# Channel sections, retimer end first
# Resistances are per line. rskin is the skin-effect resistance at 1 GHz, which
# grows as sqrt(f). It includes current crowding, the return path and foil
# roughness, which is why it is well above the smooth-copper value.
# eps_r holds at 1 GHz and tan_delta over the dielectric fit's band. shunt_farad
# is placed on each line at both ends of the section.
SECTIONS = (
    # 20 um by 12 um copper, 25 um gap, fine-line laminate
    Section("retimer trace", length_mm=32.0, zodd_ohm=50.0, zeven_ohm=60.0,
            eps_r=3.8, tan_delta=0.025, rdc_ohm_per_mm=0.072,
            rskin_ohm_per_mm=0.705, shunt_farad=0.0, cells=54),
    # board-to-flex connector, 90 ohm differential, pin and via capacitance
    Section("connector", length_mm=3.0, zodd_ohm=45.0, zeven_ohm=52.0,
            eps_r=3.2, tan_delta=0.005, rdc_ohm_per_mm=0.010,
            rskin_ohm_per_mm=0.08, shunt_farad=40e-15, cells=6),
    Section("driver trace", length_mm=42.0, zodd_ohm=50.0, zeven_ohm=60.0,
            eps_r=3.8, tan_delta=0.025, rdc_ohm_per_mm=0.072,
            rskin_ohm_per_mm=0.705, shunt_farad=0.0, cells=72),
)

# Corner frequencies of the skin rungs and the dielectric branches (Hz), placed
# by a minimax search of the fit error over both kinds of section
SKIN_CORNERS_HZ = (11.4e6, 95e6, 677e6, 4.76e9, 35.1e9)
DIELECTRIC_POLES_HZ = (84e6, 673e6, 4.5e9, 35.7e9)
SKIN_BAND_HZ = (10e6, 40e9)
DIELECTRIC_BAND_HZ = (100e6, 40e9)

# The ladder carries its loss networks once every LOSS_GROUP LC cells, the
# series loss after the first cell and the dielectric loss after the second.
# The loss of one cell is small, and this keeps the element count under 3000
# with cells short enough (about 3.9 ps) for the pulse check.
LOSS_GROUP = 3


@dataclass(frozen=True)
class LineValues:
    """Per-metre values of one section."""
    self_henry: float
    mutual_henry: float
    ground_farad: float
    coupling_farad: float
    rdc_ohm: float
    skin_ohm: tuple
    skin_henry: tuple
    dielectric_scale: float
    dielectric_weights: tuple
    dielectric_taus: tuple


@lru_cache(maxsize=None)
def _skin_rungs(rdc, rskin):
    """Parallel R-L rungs that take Rdc up to sqrt(Rdc^2 + Rskin^2 f / 1 GHz), fitted in relative error."""
    f = np.geomspace(*SKIN_BAND_HZ, 200)
    target = np.sqrt(rdc**2 + rskin**2 * f / 1e9)
    corners = np.array(SKIN_CORNERS_HZ)
    ratio = (f[:, None] / corners[None, :]) ** 2
    basis = ratio / (1 + ratio)
    ohms, _ = scipy.optimize.nnls(basis / target[:, None], 1 - rdc / target)
    henries = ohms / (2 * np.pi * corners)
    return tuple(ohms), tuple(henries)


@lru_cache(maxsize=None)
def _dielectric_branches(tan_delta):
    """h(w) = h_inf + sum a_k / (1 + j w tau_k) with -Im h / Re h close to tan_delta and Re h(1 GHz) = 1.

    The fit is of -Im h - tan_delta Re h, which is linear in h_inf and a_k.
    Re h must fall with frequency for a constant loss tangent, so fitting
    -Im h alone to tan_delta misses by the change in Re h.
    """
    f = np.geomspace(*DIELECTRIC_BAND_HZ, 200)
    taus = 1 / (2 * np.pi * np.array(DIELECTRIC_POLES_HZ))
    wt = 2 * np.pi * f[:, None] * taus[None, :]
    rows = np.hstack([np.full((len(f), 1), -tan_delta), (wt - tan_delta) / (1 + wt**2)]) / tan_delta

    # Re h(1 GHz) = 1 as a heavily weighted extra row
    wt_1g = 2 * np.pi * 1e9 * taus
    anchor = 1e3 * np.concatenate(([1.0], 1 / (1 + wt_1g**2)))
    solution, _ = scipy.optimize.nnls(np.vstack([rows, anchor]), np.concatenate([np.zeros(len(f)), [1e3]]))
    return solution[0], tuple(solution[1:]), tuple(taus)


def skin_resistance(section, f):
    """Fitted series resistance of one line (ohm/m) at frequencies f, and its target sqrt(Rdc^2 + Rskin^2 f / 1 GHz)."""
    values = line_values(section)
    f = np.asarray(f, float)
    fitted = _conductor_impedance(values, 2 * np.pi * f).real
    target = np.sqrt(values.rdc_ohm**2 + (section.rskin_ohm_per_mm * 1e3) ** 2 * f / 1e9)
    return fitted, target


def loss_tangent(section, f):
    """Fitted loss tangent -Im h / Re h of the section's dielectric at frequencies f."""
    values = line_values(section)
    h = values.dielectric_scale + _branch_shape(values, 2 * np.pi * np.asarray(f, float))
    return -h.imag / h.real


def permittivity_scale(section, f):
    """Re h at frequencies f, the factor on eps_r, 1 at 1 GHz."""
    values = line_values(section)
    return (values.dielectric_scale + _branch_shape(values, 2 * np.pi * np.asarray(f, float))).real


def line_values(section):
    velocity = LIGHT_SPEED / np.sqrt(section.eps_r)
    l_odd = section.zodd_ohm / velocity
    l_even = section.zeven_ohm / velocity
    c_odd = 1 / (section.zodd_ohm * velocity)
    c_even = 1 / (section.zeven_ohm * velocity)
    rdc = section.rdc_ohm_per_mm * 1e3
    skin_ohm, skin_henry = _skin_rungs(rdc, section.rskin_ohm_per_mm * 1e3)
    h_inf, weights, taus = _dielectric_branches(section.tan_delta)
    return LineValues(
        self_henry=(l_even + l_odd) / 2,
        mutual_henry=(l_even - l_odd) / 2,
        ground_farad=c_even,
        coupling_farad=(c_odd - c_even) / 2,
        rdc_ohm=rdc,
        skin_ohm=skin_ohm,
        skin_henry=skin_henry,
        dielectric_scale=h_inf,
        dielectric_weights=weights,
        dielectric_taus=taus,
    )


# Per-line impedances of one mode, odd or even

def _mode_farad(ground, coupling, mode):
    return ground + 2 * coupling if mode == "odd" else ground


def _conductor_impedance(values, omega):
    z = values.rdc_ohm + 0j * omega
    for ohm, henry in zip(values.skin_ohm, values.skin_henry):
        if ohm > 0:
            z = z + 1j * omega * henry * ohm / (ohm + 1j * omega * henry)
    return z


def _branch_shape(values, omega):
    h = 0j * omega
    for weight, tau in zip(values.dielectric_weights, values.dielectric_taus):
        h = h + weight / (1 + 1j * omega * tau)
    return h


def _series_impedance(values, omega, mode):
    sign = -1 if mode == "odd" else 1
    return _conductor_impedance(values, omega) + 1j * omega * (values.self_henry + sign * values.mutual_henry)


def _shunt_admittance(values, omega, mode):
    farad = _mode_farad(values.ground_farad, values.coupling_farad, mode)
    return 1j * omega * farad * (values.dielectric_scale + _branch_shape(values, omega))


# ABCD helpers, arrays of shape (len(f), 2, 2)

def _series(z):
    abcd = np.zeros(z.shape + (2, 2), complex)
    abcd[..., 0, 0] = 1
    abcd[..., 0, 1] = z
    abcd[..., 1, 1] = 1
    return abcd


def _shunt(y):
    abcd = np.zeros(y.shape + (2, 2), complex)
    abcd[..., 0, 0] = 1
    abcd[..., 1, 0] = y
    abcd[..., 1, 1] = 1
    return abcd


def _sinhc(theta):
    small = np.abs(theta) < 1e-6
    safe = np.where(small, 1.0, theta)
    return np.where(small, 1 + theta**2 / 6, np.sinh(safe) / safe)


def _line(z, y):
    """Uniform line with total series impedance z and shunt admittance y. Even in theta, so f = 0 is fine."""
    theta = np.sqrt(z * y)
    abcd = np.empty(z.shape + (2, 2), complex)
    abcd[..., 0, 0] = np.cosh(theta)
    abcd[..., 0, 1] = z * _sinhc(theta)
    abcd[..., 1, 0] = y * _sinhc(theta)
    abcd[..., 1, 1] = abcd[..., 0, 0]
    return abcd


def _distributed(f, mode):
    omega = 2 * np.pi * np.asarray(f, float)
    total = _series(np.zeros(omega.shape))
    for section in SECTIONS:
        values = line_values(section)
        length = section.length_mm * 1e-3
        end = _shunt(1j * omega * section.shunt_farad)
        body = _line(_series_impedance(values, omega, mode) * length, _shunt_admittance(values, omega, mode) * length)
        total = total @ end @ body @ end
    return total


# Ladder as a list of steps, shared by its ABCD and its SPICE writer
#   ("c", ground, coupling)         plain capacitors per line and between lines
#   ("d", section, ground, coupling) dielectric branches of a section, same scaling
#   ("l", self, mutual)             coupled inductors
#   ("r", section, length)          Rdc and skin rungs of a length of line

def ladder_steps():
    steps = []
    for index, section in enumerate(SECTIONS):
        if section.cells % LOSS_GROUP:
            raise ValueError(f"{section.name}: cells must be a multiple of {LOSS_GROUP}")
        values = line_values(section)
        step = section.length_mm * 1e-3 / section.cells
        group = step * LOSS_GROUP
        plain = values.dielectric_scale * step / 2
        cell_c = ("c", values.ground_farad * plain, values.coupling_farad * plain)
        cell_l = ("l", values.self_henry * step, values.mutual_henry * step)
        branches = ("d", index, values.ground_farad * group, values.coupling_farad * group)

        steps.append(("c", section.shunt_farad, 0.0))
        for _ in range(section.cells // LOSS_GROUP):
            steps += [cell_c, cell_l, cell_c, ("r", index, group), cell_c, cell_l, cell_c, branches]
            steps += [cell_c, cell_l, cell_c] * (LOSS_GROUP - 2)
        steps.append(("c", section.shunt_farad, 0.0))
    return steps


def _ladder(f, mode):
    omega = 2 * np.pi * np.asarray(f, float)
    total = _series(np.zeros(omega.shape))
    for kind, *args in ladder_steps():
        if kind == "c":
            matrix = _shunt(1j * omega * _mode_farad(args[0], args[1], mode))
        elif kind == "d":
            values = line_values(SECTIONS[args[0]])
            matrix = _shunt(1j * omega * _mode_farad(args[1], args[2], mode) * _branch_shape(values, omega))
        elif kind == "l":
            sign = -1 if mode == "odd" else 1
            matrix = _series(1j * omega * (args[0] + sign * args[1]))
        else:
            matrix = _series(_conductor_impedance(line_values(SECTIONS[args[0]]), omega) * args[1])
        total = total @ matrix
    return total


def _to_differential(abcd):
    """Odd-mode line ABCD to Vd = vp - vn and Id = (ip - in) / 2."""
    out = abcd.copy()
    out[..., 0, 1] *= 2
    out[..., 1, 0] /= 2
    return out


def _to_common(abcd):
    """Even-mode line ABCD to Vc = (vp + vn) / 2 and Ic = ip + in."""
    out = abcd.copy()
    out[..., 0, 1] /= 2
    out[..., 1, 0] *= 2
    return out


def diff_abcd(f):
    """Differential ABCD between the pads, pads excluded, shape (len(f), 2, 2).

    Vd = vp - vn and Id = (ip - in) / 2, so 100 ohm differential is a matched load.
    """
    return _to_differential(_distributed(np.atleast_1d(f), "odd"))


def ladder_diff_abcd(f):
    """Differential ABCD of the ladder that write_spice writes."""
    return _to_differential(_ladder(np.atleast_1d(f), "odd"))


def s_from_abcd(abcd, z0):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    delta = a + b / z0 + c * z0 + d
    s = np.empty(abcd.shape, complex)
    s[..., 0, 0] = (a + b / z0 - c * z0 - d) / delta
    s[..., 0, 1] = 2 * (a * d - b * c) / delta
    s[..., 1, 0] = 2 / delta
    s[..., 1, 1] = (-a + b / z0 - c * z0 + d) / delta
    return s


def sdd21_db(f):
    """Differential insertion loss in dB (negative), 100 ohm at both ends, pads excluded."""
    s = s_from_abcd(diff_abcd(f), REFERENCE_OHMS)
    return 20 * np.log10(np.abs(s[:, 1, 0]))


def network(f):
    """Single-ended four-port of the channel, pads excluded, 50 ohm ports.

    Ports 1 to 4 are inp, inn, outp, outn, the order that Network.se2gmm(p=2)
    expects, so se2gmm gives Sdd at 100 ohm and Scc at 25 ohm.
    """
    f = np.atleast_1d(np.asarray(f, float))
    mixed = np.zeros((len(f), 4, 4), complex)
    mixed[:, 0:2, 0:2] = s_from_abcd(diff_abcd(f), REFERENCE_OHMS)
    mixed[:, 2:4, 2:4] = s_from_abcd(_to_common(_distributed(f, "even")), REFERENCE_OHMS / 4)

    # mixed-mode waves are M times single-ended ones, M orthonormal
    transform = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2)
    s = transform.T @ mixed @ transform
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=REFERENCE_OHMS / 2, name="channel")


def flight_time_s():
    return sum(s.length_mm * 1e-3 * np.sqrt(s.eps_r) / LIGHT_SPEED for s in SECTIONS)


# SPICE ladder

def _number(value):
    return f"{value:.6g}"


def spice_lines():
    lines = [
        "* channel: coupled stripline RLGC ladder, generated by txmodel.channel.write_spice",
        ".subckt channel inp inn outp outn",
    ]
    node = {"p": "inp", "n": "inn"}
    pending_plain = [0.0, 0.0]
    pending_branches = {}
    counter = [0]

    def fresh():
        counter[0] += 1
        return counter[0]

    def flush():
        ground, coupling = pending_plain
        if ground > 0 or coupling > 0:
            tag = fresh()
            lines.extend(f"Cg{tag}{line} {node[line]} 0 {_number(ground)}" for line in "pn")
            if coupling > 0:
                lines.append(f"Cm{tag} {node['p']} {node['n']} {_number(coupling)}")
        for index, (ground, coupling) in pending_branches.items():
            values = line_values(SECTIONS[index])
            for k, (weight, tau) in enumerate(zip(values.dielectric_weights, values.dielectric_taus)):
                if weight <= 0:
                    continue
                tag = fresh()
                ends = [(f"g{tag}p", node["p"], "0", ground), (f"g{tag}n", node["n"], "0", ground),
                        (f"m{tag}", node["p"], node["n"], coupling)]
                for name, a, b, farad in ends:
                    lines.append(f"Rd{name} {a} d{name} {_number(tau / (farad * weight))}")
                    lines.append(f"Cd{name} d{name} {b} {_number(farad * weight)}")
        pending_plain[:] = [0.0, 0.0]
        pending_branches.clear()

    steps = ladder_steps()
    for position, (kind, *args) in enumerate(steps):
        if kind == "c":
            pending_plain[0] += args[0]
            pending_plain[1] += args[1]
            continue
        if kind == "d":
            ground, coupling = pending_branches.get(args[0], (0.0, 0.0))
            pending_branches[args[0]] = (ground + args[1], coupling + args[2])
            continue

        flush()
        last = not any(k in "lr" for k, *_ in steps[position + 1:])
        tag = fresh()
        ends = {line: f"out{line}" if last else f"{line}{tag}" for line in "pn"}
        if kind == "l":
            for line in "pn":
                lines.append(f"L{tag}{line} {node[line]} {ends[line]} {_number(args[0])}")
            lines.append(f"K{tag} L{tag}p L{tag}n {_number(args[1] / args[0])}")
        else:
            values = line_values(SECTIONS[args[0]])
            length = args[1]
            for line in "pn":
                inner = f"{line}{tag}s"
                lines.append(f"R{tag}{line} {node[line]} {inner}0 {_number(values.rdc_ohm * length)}")
                rungs = [(ohm, henry) for ohm, henry in zip(values.skin_ohm, values.skin_henry) if ohm > 0]
                for k, (ohm, henry) in enumerate(rungs):
                    b = ends[line] if k == len(rungs) - 1 else f"{inner}{k + 1}"
                    lines.append(f"R{tag}{line}r{k} {inner}{k} {b} {_number(ohm * length)}")
                    lines.append(f"L{tag}{line}r{k} {inner}{k} {b} {_number(henry * length)}")
        node.update(ends)
    flush()
    lines.append(".ends channel")
    return lines


def write_spice(path):
    path = Path(path)
    path.write_text("\n".join(spice_lines()) + "\n")
    return path


def element_count():
    return sum(1 for line in spice_lines() if line[:1] in "RLCK")


# Pulse reference and comparison

def far_end_transfer(f, pads_farad=PAD_FARAD, source_ohms=REFERENCE_OHMS, load_ohms=REFERENCE_OHMS, abcd=None):
    """Far-end differential voltage per volt of open-circuit differential source, pads on both sides."""
    f = np.atleast_1d(np.asarray(f, float))
    pad = _shunt(1j * np.pi * f * pads_farad)
    abcd = pad @ (diff_abcd(f) if abcd is None else abcd(f)) @ pad
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    return load_ohms / (a * load_ohms + b + c * source_ohms * load_ohms + d * source_ohms)


def reference_pulse(time, source, pads_farad=PAD_FARAD, tail_s=20e-9, band_hz=150e9, abcd=None):
    """Far-end differential voltage for an open-circuit differential source behind 100 ohm, by FFT of S21.

    time must be uniform. The record is zero-padded by tail_s so that the
    response dies out before the FFT wraps it round. The transfer is cut at
    band_hz, where the channel is below -60 dB and a ladder's ABCD overflows.
    """
    time = np.asarray(time, float)
    source = np.asarray(source, float)
    if time.ndim != 1 or time.shape != source.shape or len(time) < 4:
        raise ValueError("time and source must be 1-D arrays of equal length, 4 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(source))):
        raise ValueError("time or source is not finite")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise ValueError("time must be uniform and increasing")

    dt = step.mean()
    length = 1 << int(np.ceil(np.log2(len(time) + tail_s / dt)))
    f = np.fft.rfftfreq(length, dt)
    transfer = np.zeros(len(f), complex)
    inside = f <= band_hz
    transfer[inside] = far_end_transfer(f[inside], pads_farad, abcd=abcd)
    return np.fft.irfft(np.fft.rfft(source, length) * transfer, length)[: len(time)]


def _check_pulse(time, voltage, what):
    time = np.asarray(time, float)
    voltage = np.asarray(voltage, float)
    if time.ndim != 1 or time.shape != voltage.shape or len(time) < 2:
        raise ValueError(f"{what}: time and voltage must be 1-D arrays of equal length, 2 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError(f"{what}: values are not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{what}: time is not increasing")
    return time, voltage


def pulse_error_pct(time, pulse, reference_time, reference):
    """Largest difference between a pulse and its reference, in percent of the reference's peak.

    The pulse is interpolated onto the reference's time points and must cover them.
    """
    time, pulse = _check_pulse(time, pulse, "pulse")
    reference_time, reference = _check_pulse(reference_time, reference, "reference")
    slack = 1e-9 * (reference_time[-1] - reference_time[0])
    if time[0] > reference_time[0] + slack or time[-1] < reference_time[-1] - slack:
        raise ValueError("pulse does not cover the reference's time span")
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise ValueError("reference is zero")
    difference = np.interp(reference_time, time, pulse) - reference
    return 100 * np.max(np.abs(difference)) / peak


def peak_time(time, voltage):
    """Middle of the samples within 0.1% of the positive peak, so a flat top gives its centre."""
    time, voltage = _check_pulse(time, voltage, "pulse")
    peak = np.max(voltage)
    if peak <= 0:
        raise ValueError("pulse has no positive peak")
    near = np.flatnonzero(voltage >= peak * (1 - 1e-3))
    return 0.5 * (time[near[0]] + time[near[-1]])
