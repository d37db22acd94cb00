# --------------------------------------------------------------------------
# fit.py
# Channel model parameters from block runs
# --------------------------------------------------------------------------
"""Fit the parameters of model/bazxing.va to the block runs of the model bench.

    python3 model/fit.py RUN_FOLDER VDD

reads the block runs (tia_dc.txt, stages_dc.txt, chain_ac.txt and the
converter runs) from RUN_FOLDER and writes
params.model (an ngspice .model card) and params.txt (name = value) there.
"""

import math
import sys
from pathlib import Path

import numpy as np

AC_NAMES = "in tia gt bq g x1 pa a1 y1 a2 y2 a3 y3 a4 y4 bo".split()
DC_NAMES = "bq x1 pa y1 y2 y3 y4".split()

# Fixed values of the specification's photodiode and inductor
NETWORK = {"c_pd": 1.0e-12, "l_ext": 250.0e-9, "r_ext": 8.7, "c_ext": 0.1e-12}

# Forced stage-4 edges of the converter runs: from +0.3 V at 2 ns to a
# level, over a ramp time
STEP_HIGH = 0.3
STEP_AT = 2e-9
STEPS = [(-0.3, 20e-12), (-0.1, 20e-12),
         (-0.5, 160e-12), (-0.5, 400e-12), (-0.5, 1000e-12), (-0.5, 1600e-12)]

# Load current of the output-conductance runs of the TIA
LOAD_CURRENT = 0.2e-3

# Fit bands of the small-signal sections
BAND = (20e6, 2e9)


class FitError(RuntimeError):
    pass


# --------------------------------------------------------------------------
# Readers
# --------------------------------------------------------------------------

def load(path, width):
    """Rows of a wrdata file with `width` numbers each, at least ten of them."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path.name} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FitError(f"{path.name} cannot be read: {error}") from error
    if data.shape[1] != width or data.shape[0] < 10:
        raise FitError(f"{path.name} has {data.shape[1]} columns and {data.shape[0]} rows, not {width} columns")
    return data


def read_table(path, columns):
    """wrdata of real vectors: pairs of (sweep, value) columns."""
    data = load(path, 2 * len(columns))
    table = {"sweep": data[:, 0]}
    for index, name in enumerate(columns):
        table[name] = data[:, 2 * index + 1]
    return table


def read_complex(path, columns):
    """wrdata of complex vectors: (frequency, real, imaginary) for each."""
    data = load(path, 3 * len(columns))
    table = {"frequency": data[:, 0]}
    for index, name in enumerate(columns):
        table[name] = data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2]
    return table


# --------------------------------------------------------------------------
# Least squares
# --------------------------------------------------------------------------

def least_squares(residual, start, iterations=200):
    """Levenberg-Marquardt with a forward-difference Jacobian."""
    params = np.array(start, dtype=float)
    error = residual(params)
    cost = float(error @ error)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((error.size, params.size))
        for column in range(params.size):
            step = 1e-6 * max(abs(params[column]), 1e-3)
            shifted = params.copy()
            shifted[column] += step
            jacobian[:, column] = (residual(shifted) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        improved = False
        while damping < 1e10:
            try:
                delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            except np.linalg.LinAlgError:
                damping *= 10
                continue
            trial = params + delta
            trial_error = residual(trial)
            trial_cost = float(trial_error @ trial_error)
            if np.isfinite(trial_cost) and trial_cost < cost:
                params, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 3, 1e-9)
                improved = True
                break
            damping *= 4
        if not improved or np.max(np.abs(delta) / (np.abs(params) + 1e-12)) < 1e-9:
            break
    return params, math.sqrt(cost / error.size)


def logistic(x):
    return 1 / (1 + np.exp(-np.clip(x, -60, 60)))


def softplus(x):
    return np.where(x > 40, x, np.log1p(np.exp(np.minimum(x, 40))))


# --------------------------------------------------------------------------
# TIA
# --------------------------------------------------------------------------

def tia_output(p, v):
    top, bottom, middle, step = p
    return bottom + (top - bottom) / (1 + np.exp((v - middle) / step))


def tia_current(p, v, out):
    r_f, i_diode, v_diode, s_diode, i_clamp, v_clamp, s_clamp, i_return, v_return, s_return = p
    return ((v - out) / r_f + i_diode * softplus((v - out - v_diode) / s_diode)
            + i_clamp * softplus((v - v_clamp) / s_clamp) - i_return * softplus((v_return - v) / s_return))


def fit_tia(run):
    dc = read_table(run / "tia_dc.txt", ["out", "current", "out_sink", "out_source"])
    v, out, current = dc["sweep"], dc["out"], dc["current"]

    start = [out.max(), out.min(), v[np.argmin(np.abs(out - 0.5 * (out.max() + out.min())))], 0.03]
    out_p, out_rms = least_squares(lambda p: tia_output(p, v) - out, start)
    if out_rms > 0.03:
        raise FitError(f"TIA output fit leaves {out_rms * 1e3:.1f} mV rms")

    model_out = tia_output(out_p, v)

    # The feedback resistance is set by the small-signal input conductance at rest,
    # where the diodes and clamps are off, and the knees are fitted around it.
    v_rest = float(np.interp(0.0, current, v))
    h = 0.01
    g_rest = (np.interp(v_rest + h, v, current) - np.interp(v_rest - h, v, current)) / (2 * h)
    slope_out = (tia_output(out_p, np.array([v_rest + 1e-4]))[0] - tia_output(out_p, np.array([v_rest - 1e-4]))[0]) / 2e-4
    r_f = (1 - slope_out) / g_rest

    start = [1e-3, 0.5, 0.05, 10e-3, 1.4, 0.03, 3e-3, 0.4, 0.1]
    # amplitudes and widths are fitted as logarithms, knees as volts
    logarithmic = [True, False, True, True, False, True, True, False, True]

    def unpack(q):
        return np.array([r_f] + [math.exp(x) if f else x for x, f in zip(q, logarithmic)])

    q0 = np.array([math.log(x) if f else x for x, f in zip(start, logarithmic)])
    weight = 1 / (np.abs(current) + 0.2e-3)
    q, _ = least_squares(lambda q: (tia_current(unpack(q), v, model_out) - current) * weight, q0)
    current_p = unpack(q)
    relative = np.abs(tia_current(current_p, v, model_out) - current) / (np.abs(current) + 0.2e-3)
    if np.max(relative) > 0.3:
        raise FitError(f"TIA input current fit is off by {np.max(relative) * 100:.0f} % at worst")

    # Norton conductance of the output from the 0.2 mA load runs: a middle
    # value, a top-rail term in the fourth power of the share of the swing, and
    # a bottom-rail term that follows in as the CS device enters triode.
    # Above 50 mS the output is pinned, and the fit stops caring.
    conductance = np.minimum(2 * LOAD_CURRENT / np.abs(dc["out_source"] - dc["out_sink"]), 50e-3)
    swing = (model_out - out_p[1]) / (out_p[0] - out_p[1])

    def output_conductance(q):
        g_mid, g_top, g_bot = np.exp(q[:3])
        return g_mid + g_top * swing ** 4 + g_bot * logistic((v - q[3]) / math.exp(q[4]))

    q, g_rms = least_squares(lambda q: np.log(output_conductance(q) / conductance),
                             [math.log(2e-3), math.log(8e-3), math.log(50e-3), out_p[2] + 0.1, math.log(0.03)])
    if g_rms > 0.3:
        raise FitError(f"TIA output conductance fit leaves {g_rms * 100:.0f} % rms")

    names = ["v_out_top", "v_out_bot", "v_out_mid", "v_out_step"]
    params = dict(zip(names, out_p))
    params.update(g_out_mid=math.exp(q[0]), g_out_top=math.exp(q[1]), g_out_bot=math.exp(q[2]),
                  v_out_triode=q[3], s_out_triode=math.exp(q[4]))
    names = ["r_f", "i_fb_diode", "v_fb_diode", "s_fb_diode", "i_clamp", "v_clamp", "s_clamp",
             "i_return", "v_return", "s_return"]
    params.update(zip(names, current_p))
    return params


def tia_slopes(params, v_rest):
    out_p = [params[n] for n in ["v_out_top", "v_out_bot", "v_out_mid", "v_out_step"]]
    current_p = [params[n] for n in ["r_f", "i_fb_diode", "v_fb_diode", "s_fb_diode", "i_clamp", "v_clamp",
                                     "s_clamp", "i_return", "v_return", "s_return"]]
    h = 1e-4
    v = np.array([v_rest - h, v_rest + h])
    out = tia_output(out_p, v)
    current = tia_current(current_p, v, out)
    return (out[1] - out[0]) / (2 * h), (current[1] - current[0]) / (2 * h)


def rest_level(params):
    out_p = [params[n] for n in ["v_out_top", "v_out_bot", "v_out_mid", "v_out_step"]]
    current_p = [params[n] for n in ["r_f", "i_fb_diode", "v_fb_diode", "s_fb_diode", "i_clamp", "v_clamp",
                                     "s_clamp", "i_return", "v_return", "s_return"]]
    low, high = 0.2, 1.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if tia_current(current_p, np.array([middle]), tia_output(out_p, np.array([middle])))[0] > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def fit_tia_dynamics(ac, params, v_rest):
    """c_in, g_out, c_out and the biquad input coupling from the small-signal chain."""
    h = 1e-4
    v = np.array([v_rest - h, v_rest + h])
    out_p = [params[n] for n in ["v_out_top", "v_out_bot", "v_out_mid", "v_out_step"]]
    slope_out = float(np.diff(tia_output(out_p, v))[0] / (2 * h))
    swing = (tia_output(out_p, np.array([v_rest]))[0] - params["v_out_bot"]) / (params["v_out_top"] - params["v_out_bot"])
    g_out = (params["g_out_mid"] + params["g_out_top"] * swing ** 4
             + params["g_out_bot"] * logistic((v_rest - params["v_out_triode"]) / params["s_out_triode"]))
    current_p = [params[n] for n in ["r_f", "i_fb_diode", "v_fb_diode", "s_fb_diode", "i_clamp", "v_clamp",
                                     "s_clamp", "i_return", "v_return", "s_return"]]
    # input conductance with the output held, and the pull of the output on in
    held = tia_current(current_p, v, np.full(2, tia_output(out_p, np.array([v_rest]))[0]))
    g_in = float(np.diff(held)[0] / (2 * h))
    g_back = -1 / params["r_f"]

    f = ac["frequency"]

    # biquad input coupling: ratio and time constant of gate_n against tia_out
    k, tau, coupling_rms = coupling(f, -ac["gt"] / ac["tia"])

    band = (f > BAND[0]) & (f < 1.5e9)
    s = 2j * np.pi * f[band]
    network = s * (NETWORK["c_pd"] + NETWORK["c_ext"]) + 1 / (s * NETWORK["l_ext"] + NETWORK["r_ext"])

    def response(q):
        c_in, c_out, c_cpl, g_loss = np.exp(q)
        load = s * c_cpl / (1 + s * tau)
        gain = g_out * slope_out / (g_out + s * c_out + load)
        v_in = 1 / (network + s * c_in + g_in + g_loss + g_back * gain)
        return v_in, gain * v_in

    def residual(q):
        v_in, out = response(q)
        return np.concatenate([np.abs(np.log(v_in / ac["in"][band])), np.abs(np.log(out / ac["tia"][band]))])

    q, rms = least_squares(residual, np.log([0.3e-12, 0.2e-12, 6e-12, 0.1e-3]))
    c_in, c_out, c_cpl, g_loss = np.exp(q)
    result = {"c_in": c_in, "c_out": c_out, "c_bq_cpl": c_cpl, "r_bq_cpl": tau / c_cpl,
              "k_bq_cpl": k, "g_loss": g_loss}
    return result, max(rms, coupling_rms)


# --------------------------------------------------------------------------
# Limiting stages
# --------------------------------------------------------------------------

def limiter(p, x, gain):
    level, sharpness = p
    return gain * x / (1 + np.abs(gain * x / level) ** sharpness) ** (1 / sharpness)


def fit_limiter(x, y, gain, reach):
    """level and sharpness of the limiter over |x| <= reach, its gain fixed.

    The forced-gate sweep sees no load of the next stage, so its curve is
    scaled to the small-signal gain before the knee is fitted.
    """
    keep = np.abs(x) <= reach
    x, y = x[keep], y[keep]
    middle = np.argmin(np.abs(x))
    slope = (y[middle + 1] - y[middle - 1]) / (x[middle + 1] - x[middle - 1])
    y = y * gain / slope
    q, rms = least_squares(lambda q: limiter(np.exp(q), x, gain) - y, np.log([np.max(np.abs(y)), 2.0]))
    return np.exp(q), rms


def one_pole(f, ratio):
    """gain and time constant of gain/(1+s tau) that best meet a measured ratio."""
    band = (f > 50e6) & (f < BAND[1])
    s = 2j * np.pi * f[band]
    start = [math.log(abs(ratio[band][0])), math.log(0.1e-9)]
    q, rms = least_squares(lambda q: np.abs(np.log(math.exp(q[0]) / (1 + s * math.exp(q[1])) / ratio[band])), start)
    return math.exp(q[0]), math.exp(q[1]), rms


def coupling(f, ratio):
    """ratio k and time constant of k s tau/(1+s tau)."""
    band = (f > 1e6) & (f < 300e6)
    s = 2j * np.pi * f[band]
    q, rms = least_squares(lambda q: np.abs(np.log(math.exp(q[0]) * s * math.exp(q[1]) / (1 + s * math.exp(q[1]))
                                                   / ratio[band])), [0.0, math.log(10e-9)])
    return math.exp(q[0]), math.exp(q[1]), rms


def fit_low_pass(f, ratio):
    """gain_bq, f_bq and q_bq of a second-order low-pass."""
    band = (f > BAND[0]) & (f < BAND[1])
    s = 2j * np.pi * f[band]

    def response(q):
        gain, f0, quality = np.exp(q)
        w0 = 2 * np.pi * f0
        return gain * w0 ** 2 / (s ** 2 + s * w0 / quality + w0 ** 2)

    q, rms = least_squares(lambda q: np.abs(np.log(response(q) / ratio[band])), np.log([2.0, 300e6, 0.7]))
    return np.exp(q), rms


# --------------------------------------------------------------------------
# Output converter
# --------------------------------------------------------------------------

def crossing(time, signal, level, after):
    start = np.searchsorted(time, after)
    above = signal[start:] > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size == 0:
        raise FitError("a converter step never crosses its threshold")
    i = start + changes[0]
    return time[i] + (level - signal[i]) / (signal[i + 1] - signal[i]) * (time[i + 1] - time[i])


def square_drive(x):
    """tanh(x)^3: the pull of an inverter, weak near its threshold"""
    return np.tanh(x) ** 3


def bounded(level, drive, width, lo, hi, law=np.tanh):
    """static value of lo + (hi - lo) * logistic(z) with z = level * law(drive / width)"""
    return lo + (hi - lo) * logistic(level * law(drive / width))


def inverter_rate(bo, bi, v_inv, width, vdd):
    """square-law pull of the first inverter, fading at the rail it pulls to"""
    x = (v_inv - bo) / width
    return square_drive(x) * (0.5 + np.tanh(x) * (0.5 - bi / vdd))


def converter_steps(static, rates, steps, step=2e-12, stop=5e-9):
    """bo and bi of the converter model for the forced edges, by explicit Euler."""
    level_bo, y_mid, y_width, lo, hi, v_inv, vdd = static
    rate_bo, rate_inv, inv_width = rates
    time = np.arange(0, stop, step)
    levels = np.array([level for level, _ in steps])
    ramps = np.array([ramp for _, ramp in steps])
    z_bo = np.full(levels.shape, level_bo * math.tanh((STEP_HIGH - y_mid) / y_width))
    bo = lo + (hi - lo) * logistic(z_bo)
    bi = np.where(bo > v_inv, 0.0, vdd)
    bo_trace, bi_trace = np.empty((time.size, levels.size)), np.empty((time.size, levels.size))
    for n, t in enumerate(time):
        y = np.where(t < STEP_AT, STEP_HIGH,
                     np.where(t < STEP_AT + ramps, STEP_HIGH + (levels - STEP_HIGH) * (t - STEP_AT) / ramps, levels))
        z_bo = z_bo + step * rate_bo * (np.tanh((y - y_mid) / y_width) - z_bo / level_bo)
        bo = lo + (hi - lo) * logistic(z_bo)
        bi = bi + step * rate_inv * vdd * inverter_rate(bo, bi, v_inv, inv_width, vdd)
        bo_trace[n], bi_trace[n] = bo, bi
    return time, bo_trace, bi_trace


def fit_converter(run, vdd):
    """The pair and mirror into bo as an integrator whose state is held by a
    leak and mapped onto its swing, and the two inverters to tfast as one
    weak pull near the threshold that fades at the rails."""
    dc = read_table(run / "converter_dc.txt", ["bo", "bi", "tfast"])
    y, bo, bi = dc["sweep"], dc["bo"], dc["bi"]
    start = [math.log(6.0), 0.0, math.log(0.05), bo.min() - 0.02, bo.max() + 0.02]
    q, bo_rms = least_squares(lambda q: bounded(math.exp(q[0]), y - q[1], math.exp(q[2]), q[3], q[4]) - bo, start)
    order = np.argsort(bo)
    v_inv = float(np.interp(vdd / 2, bi[order][::-1], bo[order][::-1]))
    static = (math.exp(q[0]), q[1], math.exp(q[2]), q[3], q[4], v_inv, vdd)

    measured = []
    for index in range(len(STEPS)):
        step = read_table(run / f"converter_step{index + 1}.txt", ["bo", "bi", "tfast"])
        measured.append(crossing(step["sweep"], step["bo"], v_inv, STEP_AT))
        measured.append(crossing(step["sweep"], step["tfast"], vdd / 2, STEP_AT))
    measured = np.array(measured)

    def residual(logs):
        time, bo_trace, bi_trace = converter_steps(static, np.exp(logs), STEPS)
        model = []
        try:
            for index in range(len(STEPS)):
                model.append(crossing(time, bo_trace[:, index], v_inv, STEP_AT))
                model.append(crossing(time, bi_trace[:, index], vdd / 2, STEP_AT))
        except FitError:
            return np.full(measured.size, 1e4)
        return (np.array(model) - measured) / 1e-12

    logs, step_rms = least_squares(residual, np.log([20e9, 20e9, 0.05]), iterations=30)
    rate_bo, rate_inv, inv_width = np.exp(logs)
    params = {"z_bo": static[0], "y_bo_mid": static[1], "y_bo_width": static[2], "v_bo_lo": static[3],
              "v_bo_hi": static[4], "rate_bo": rate_bo, "v_inv": v_inv, "v_inv_width": inv_width,
              "rate_inv": rate_inv}
    return params, {"converter_dc_rms": bo_rms, "converter_step_rms_ps": step_rms}


# --------------------------------------------------------------------------
# Whole fit
# --------------------------------------------------------------------------

def fit(run, vdd):
    run = Path(run)
    params = dict(NETWORK)
    params.update(fit_tia(run))
    v_rest = rest_level(params)
    params["v_rest"] = v_rest

    ac = read_complex(run / "chain_ac.txt", AC_NAMES)
    dynamics, tia_rms = fit_tia_dynamics(ac, params, v_rest)
    params.update(dynamics)
    f = ac["frequency"]

    dc = read_table(run / "stages_dc.txt", DC_NAMES)
    x = dc["sweep"]
    quality = {"tia_ac_log_rms": tia_rms}

    # biquad
    (gain, f0, q_bq), ac_rms = fit_low_pass(f, ac["bq"] / ac["gt"])
    (level, sharpness), rms = fit_limiter(x, dc["bq"], gain, 0.4)
    params.update(gain_bq=gain, v_bq_lim=level / gain, n_bq=sharpness, f_bq=f0, q_bq=q_bq)
    quality.update(bq_dc_rms=rms, bq_ac_log_rms=ac_rms)

    # post-amplifier: forced first-pair gates, read after each pair
    k, tau, rms = coupling(f, ac["g"] / ac["bq"])
    gain1, tau1, rms_1 = one_pole(f, ac["x1"] / ac["g"])
    gain2, tau2, rms_2 = one_pole(f, ac["pa"] / ac["x1"])
    (level1, sharp1), dc1 = fit_limiter(x, dc["x1"], gain1, 0.4)
    limited = np.abs(x) <= 0.4
    (level2, sharp2), dc2 = fit_limiter(dc["x1"][limited], dc["pa"][limited], gain2, 1.0)
    params.update(k_pa_cpl=k, tau_pa_cpl=tau, gain_pa1=gain1, v_pa1_lim=level1, n_pa1=sharp1, tau_pa1=tau1,
                  gain_pa2=gain2, v_pa2_lim=level2, n_pa2=sharp2, tau_pa2=tau2)
    quality.update(pa_dc_rms=max(dc1, dc2), pa_ac_log_rms=max(rms, rms_1, rms_2))

    # timing comparator stages
    previous = "pa"
    for stage in range(1, 5):
        k, tau_c, rms_c = coupling(f, ac[f"a{stage}"] / ac[previous])
        gain, tau, rms_p = one_pole(f, ac[f"y{stage}"] / ac[f"a{stage}"])
        (level, sharpness), rms = fit_limiter(x, dc[f"y{stage}"], gain, 0.4)
        params.update({f"k_cpl{stage}": k, f"tau_cpl{stage}": tau_c, f"gain_tc{stage}": gain,
                       f"v_tc{stage}_lim": level, f"n_tc{stage}": sharpness, f"tau_tc{stage}": tau})
        quality[f"tc{stage}_dc_rms"] = rms
        quality[f"tc{stage}_ac_log_rms"] = max(rms_c, rms_p)
        previous = f"y{stage}"

    converter, fits = fit_converter(run, vdd)
    params.update(converter)
    quality.update(fits)
    return params, quality


def write(run, params, quality):
    run = Path(run)
    card = ["* generated by model/fit.py from the block runs in this folder",
            ".model channel bazxing_channel"]
    card += [f"+ {name:<12s} = {value:.6g}" for name, value in params.items()]
    (run / "params.model").write_text("\n".join(card) + "\n")
    lines = [f"{name} = {value:.6g}" for name, value in params.items()]
    lines += [f"{name} = {value:.4g}" for name, value in quality.items()]
    (run / "params.txt").write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        params, quality = fit(argv[1], float(argv[2]))
    except FitError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    write(argv[1], params, quality)
    for name, value in quality.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
