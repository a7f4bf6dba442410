# Model bench: block runs, fit and predictions at one corner
import csv
import os
import sys
from pathlib import Path

import numpy as np

from . import link, optics, receiver, spice, tia

# DC photocurrents of the AGC states, which stand for the photocurrent of a one
CURRENTS = [0, 10e-6, 20e-6, 50e-6, 100e-6, 200e-6, 500e-6, 1e-3, 1.5e-3, 2e-3, 2.5e-3,
            3e-3, 3.5e-3, 4e-3, 5e-3, 6e-3]
# idle and 48 states from 1 uA to 6 mA, for the record of make model-sweep (MODEL_STATES=sweep)
SWEEP_CURRENTS = [0.0] + [float(current) for current in np.logspace(-6, np.log10(6e-3), 48)]
# least VCTL headroom under the ceiling while the AGC regulates (row agc_headroom)
HEADROOM_V = 0.2
DECKS = ("input", "gain", "feedback", "channel")

# The model leaves out the channel's distortion (each state is linear about its DC operating
# point), the AGC loop's response to the data, the photodiode's shot noise, the limiting
# amplifier's offset and noise, clock jitter, and mismatch. Its devices are those of the
# corner, with no sample drawn.


class State:
    """One AGC state: operating point, block responses and, while regulated, the model."""

    def __init__(self, folder, index, current):
        self.current = current
        _, point = spice.read_table(folder / f"state_{index}.txt", 4, rows=1, complex_values=False)
        self.vctl, self.ceiling, self.v_in, self.vdd = point[0]
        self.frequency, impedance = spice.read_table(folder / f"input_{index}.txt", 1,
                                                     least_rows=200)
        frequency, gain = spice.read_table(folder / f"gain_{index}.txt", 1, least_rows=200)
        feedback_frequency, feedback = spice.read_table(folder / f"feedback_{index}.txt", 1,
                                                        least_rows=200)
        channel_frequency, channel = spice.read_table(folder / f"channel_{index}.txt", 3,
                                                      least_rows=200)
        self.noise_frequency, noise = spice.read_table(folder / f"noise_{index}.txt", 2,
                                                       least_rows=100, complex_values=False)
        for other in (frequency, feedback_frequency, channel_frequency):
            if len(other) != len(self.frequency) or not np.allclose(other, self.frequency):
                raise spice.SimulationError(f"state {index}: the decks' sweeps differ")
        self.input, self.gain, self.feedback = impedance[:, 0], gain[:, 0], feedback[:, 0]
        self.out, self.tia_out, self.outref = channel.T
        self.input_noise = noise[:, 0]
        self.model = None

    @property
    def headroom(self):
        return self.ceiling - self.vctl

    @property
    def input_headroom(self):
        return self.vdd - self.v_in

    def regulated(self, previous):
        """The AGC holds this state: headroom under the ceiling, IN under VDD, and VCTL
        higher than at the state below, so that the AGC and not the clamp sets the gain."""
        rising = previous is None or self.vctl >= previous.vctl
        return self.headroom >= HEADROOM_V and self.input_headroom >= 0 and rising

    def fit(self):
        self.model = tia.from_blocks(self.frequency, self.gain, self.feedback, self.input,
                                     self.out / self.tia_out)
        return self.model


def crossing(lower, upper, lower_margin, upper_margin):
    """Current at which a margin, positive at lower and negative at upper, crosses zero."""
    share = lower_margin / (lower_margin - upper_margin)
    return float(np.exp(np.log(lower) + share * (np.log(upper) - np.log(lower))))


def regulated_states(states):
    """The states from idle up to the first that the AGC no longer regulates."""
    held = []
    for state in states:
        if not state.regulated(held[-1] if held else None):
            break
        held.append(state)
    if not held or held[0].current != 0:
        raise ValueError("the AGC does not regulate at idle")
    return held


def overload(states, eyes, sigmas, sensitivity):
    """Largest peak-to-peak photocurrent that the channel takes, and the state it is read at.

    Every state up to it must be regulated, and the statistical eye at each above the
    sensitivity must meet the target BER. Between the last regulated state and the next,
    the limit is where VCTL's headroom or IN's falls through its bound. The photocurrent of
    a one, which the peak detector follows, is taken as the state's DC photocurrent.
    """
    held = regulated_states(states)
    for index, state in enumerate(held[1:], start=1):
        amplitude = optics.peak_to_peak(state.current)
        if amplitude < sensitivity:
            continue
        if eyes[index].best(amplitude, sigmas[index]) > link.TARGET_BER:
            below = optics.peak_to_peak(held[index - 1].current)
            if below < sensitivity:
                raise ValueError("the eye fails at the first state above the sensitivity")
            return below, index - 1
    if len(held) == len(states):
        raise ValueError("the AGC still regulates at the last state: extend the currents")
    last, following = held[-1], states[len(held)]
    margins = [(last.headroom - HEADROOM_V, following.headroom - HEADROOM_V),
               (last.input_headroom, following.input_headroom)]
    limits = [crossing(last.current, following.current, low, high)
              for low, high in margins if high < 0]
    limit = min(limits) if limits else last.current
    return optics.peak_to_peak(limit), len(held) - 1


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def figure(name, value):
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    root = Path(__file__).resolve().parent.parent
    currents = SWEEP_CURRENTS if os.environ.get("MODEL_STATES") == "sweep" else CURRENTS
    print(f"model: corner {os.environ.get('SIGNOFF_CORNER', '?')}, {len(currents)} AGC states",
          file=sys.stderr, flush=True)

    # run the block decks
    for name in DECKS:
        spice.run_deck(spice.write_deck(name, folder, header, netlist, root, currents))

    # read every state, and fit the model where the AGC regulates
    states = [State(folder, index, current) for index, current in enumerate(currents)]
    idle = states[0]
    reference_pole = tia.bandwidth(idle.frequency, idle.outref / idle.out,
                                   reference_hz=idle.frequency[0])
    eyes, sigmas = [], []
    for state in regulated_states(states):
        model = state.fit()
        response = receiver.decision(model, reference_pole)
        sigmas.append(receiver.output_noise(state.noise_frequency, state.input_noise, response))
        eyes.append(link.Eye(link.pulse_response(response)))
        print(f"model: state {state.current * 1e6:g} uA fitted", file=sys.stderr, flush=True)

    # bandwidth against the transistors at AGC idle
    model = idle.model
    bw_model = model.bandwidth()
    bw_transistors = tia.bandwidth(idle.frequency, idle.out)

    # sensitivity at AGC idle, overload through the AGC states
    sensitivity = eyes[0].sensitivity(sigmas[0])
    overload_current, overload_index = overload(states, eyes, sigmas, sensitivity)
    sensitivity_dbm = optics.dbm(optics.average_power(sensitivity))
    overload_dbm = optics.dbm(optics.average_power(overload_current))

    # records for the datasheet
    write_csv(folder / "model_response.csv", ["frequency_hz", "model_dbohm", "transistors_dbohm"],
              [[f"{f:.6g}", f"{20 * np.log10(abs(m)):.4f}", f"{20 * np.log10(abs(t)):.4f}"]
               for f, m, t in zip(idle.frequency, model.transimpedance(idle.frequency), idle.out)])
    decision = receiver.decision(model, reference_pole)
    noise = idle.input_noise
    write_csv(folder / "model_noise.csv",
              ["frequency_hz", "input_pa_rthz", "out_nv_rthz", "slicer_nv_rthz"],
              np.column_stack([idle.noise_frequency, noise * 1e12,
                               noise * np.abs(model.transimpedance(idle.noise_frequency)) * 1e9,
                               noise * np.abs(decision(idle.noise_frequency)) * 1e9]).round(6))
    phases = (np.arange(link.SAMPLES_PER_BIT) - link.SAMPLES_PER_BIT // 2) / link.SAMPLES_PER_BIT
    for name, eye, amplitude, sigma in (
            ("sensitivity", eyes[0], sensitivity, sigmas[0]),
            ("overload", eyes[overload_index], overload_current, sigmas[overload_index])):
        write_csv(folder / f"model_bathtub_{name}.csv", ["phase_ui", "ber"],
                  [[f"{p:.4f}", f"{b:.4g}"] for p, b in zip(phases, eye.bathtub(amplitude, sigma))])
    rows = []
    for state in states:
        transistors = abs(tia.at_mid_band(state.frequency, state.out))
        row = [f"{state.current * 1e6:g}", f"{state.vctl:.4f}", f"{state.headroom * 1e3:.1f}",
               f"{state.input_headroom * 1e3:.1f}", int(state.model is not None),
               f"{transistors:.2f}"]
        if state.model is not None:
            row += [f"{state.model.mid_band():.2f}",
                    f"{tia.bandwidth(state.frequency, state.out) / 1e6:.1f}",
                    f"{state.model.bandwidth() / 1e6:.1f}"]
        rows.append(row)
    write_csv(folder / "model_agc.csv",
              ["photocurrent_ua", "vctl_v", "vctl_headroom_mv", "in_headroom_mv", "regulated",
               "zt_transistors_ohm", "zt_model_ohm", "bw_transistors_mhz", "bw_model_mhz"], rows)

    # figures
    figure("a0", model.a0)
    figure("output_pole_mhz", model.output_pole_hz / 1e6)
    figure("second_pole_mhz", model.second_pole_hz / 1e6)
    figure("rf_ohm", model.r_f)
    figure("cf_ff", model.c_f * 1e15)
    figure("cin_ff", model.c_in * 1e15)
    figure("buffer_gain", model.buffer_gain)
    figure("buffer_pole_mhz", model.buffer_pole_hz / 1e6)
    figure("zt_model_dbohm", 20 * np.log10(model.mid_band()))
    figure("bw_model_mhz", bw_model / 1e6)
    figure("bw_transistors_mhz", bw_transistors / 1e6)
    figure("bw_err_pct", 100 * (bw_model - bw_transistors) / bw_transistors)
    figure("outref_pole_mhz", reference_pole / 1e6)
    figure("outref_tau_us", 1e6 / (2 * np.pi * reference_pole))
    figure("cid_margin_pct", link.run_margin(decision))
    figure("noise_rx_na", sigmas[0] / np.abs(decision(np.array([tia.MID_BAND_HZ])))[0] * 1e9)
    figure("sens_ua", sensitivity * 1e6)
    figure("sens_dbm", sensitivity_dbm)
    figure("overload_ua", overload_current * 1e6)
    figure("overload_dbm", overload_dbm)
    figure("dr_db", overload_dbm - sensitivity_dbm)

