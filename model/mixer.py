import math
from dataclasses import dataclass, fields

import numpy as np

from model import measure

LO = 913e6
RS = 100.0
KT_DBM_HZ = -173.98  # available noise power density at 290 K


@dataclass
class Mixer:
    c1: float                     # A/V, differential gate voltage to differential quad current
    c2: float                     # A/V^2
    c3: float                     # A/V^3
    input_gain: float             # |v_gate / EMF| at the RF
    dpdn_gain: float              # |i_IF(RF) / i_IF(DC)| with the quad held
    switch_slope_v: float         # steering is tanh((LOBP - LOBN) / switch_slope_v)
    lo_amplitude_v: float         # LOBP - LOBN = A tanh(sigma sin(wt)) / tanh(sigma)
    lo_sharpness: float           # sigma of the line above
    load_conductance_s: float     # differential IF conductance with the quad held
    crossing_conductance_s: float # extra conductance at the LO crossing, G_X sech^2(x / V_X)
    crossing_width_v: float
    if_capacitance_f: float       # differential IF capacitance
    if_compression_per_v2: float  # v_IF = v + k v^3 from the IF loads, v the linear IF voltage

    @classmethod
    def from_figures(cls, figures):
        missing = [field.name for field in fields(cls) if field.name not in figures]
        if missing:
            raise ValueError(f"model figures missing: {', '.join(missing)}")
        values = {field.name: float(figures[field.name]) for field in fields(cls)}
        bad = [name for name, value in values.items() if not math.isfinite(value)]
        if bad:
            raise ValueError(f"model figures not finite: {', '.join(bad)}")
        return cls(**values)

    # TRANSCONDUCTOR
    def transconductor(self, v):
        return self.c1 * v + self.c2 * v**2 + self.c3 * v**3

    # LO AND QUAD
    def lo_waveform(self, t):
        sigma = self.lo_sharpness
        return self.lo_amplitude_v * np.tanh(sigma * np.sin(2 * math.pi * LO * t)) / math.tanh(sigma)

    def switching(self, x):
        return np.tanh(x / self.switch_slope_v)

    def lo_period_grid(self, points=8192):
        return np.arange(points) / (points * LO)

    def switch_fundamental(self):
        """Complex amplitude of the quad's steering at the LO frequency (4/pi for a hard switch)."""
        t = self.lo_period_grid()
        steering = self.switching(self.lo_waveform(t))
        return 2.0 * np.mean(steering * np.exp(-2j * math.pi * LO * t))

    # IF LOAD
    def crossing_conductance(self, x):
        return self.load_conductance_s + self.crossing_conductance_s / np.cosh(x / self.crossing_width_v) ** 2

    def effective_conductance(self):
        """IF conductance averaged over the LO period; the IF is far slower than the LO."""
        return float(np.mean(self.crossing_conductance(self.lo_waveform(self.lo_period_grid()))))

    def if_impedance(self, frequency):
        return 1.0 / (self.effective_conductance() + 2j * math.pi * frequency * self.if_capacitance_f)

    def if_pole_hz(self):
        return self.effective_conductance() / (2 * math.pi * self.if_capacitance_f)

    # CONVERSION GAIN
    def gain_terms_db(self, emf=0.0, intermediate=2e6):
        """dB terms that add up to the conversion gain, against (2/pi) c1 R_L with R_L the held-state load."""
        gate = self.input_gain * emf
        held = 1.0 / self.load_conductance_s
        return {
            "ideal": 20 * math.log10(2 / math.pi * abs(self.c1) * held),
            "input": 20 * math.log10(self.input_gain),
            "gm_curvature": 20 * math.log10(abs(1 + 0.75 * self.c3 / self.c1 * gate**2)),
            "dpdn_loss": 20 * math.log10(self.dpdn_gain),
            "switching_slope": 20 * math.log10(abs(self.switch_fundamental()) / (4 / math.pi)),
            "load": 20 * math.log10(abs(self.if_impedance(intermediate)) / held),
        }

    def gain_db(self, emf=0.0, intermediate=2e6):
        return sum(self.gain_terms_db(emf, intermediate).values())

    # LINEARITY
    def gate_to_if(self, intermediate=2e6):
        """Small-signal gain from the differential gate voltage to the IF."""
        return abs(self.c1) * self.dpdn_gain * abs(self.switch_fundamental()) / 2 * abs(self.if_impedance(intermediate))

    def iip3_dbm(self, loads=True):
        """Available-power IIP3 of the transconductor's cubic and, with loads, the IF loads' cubic in phase with it.

        Both are referred to the gates, where A_IIP3^2 = 4/3 / |c3/c1 + k G^2| with G the gate-to-IF
        gain, and then through the input network to the source EMF.
        """
        curvature = self.c3 / self.c1 + (self.if_compression_per_v2 * self.gate_to_if() ** 2 if loads else 0.0)
        if curvature == 0:
            raise ValueError("no third-order term: c3 and the IF compression are zero")
        emf_squared = 4.0 / 3.0 / abs(curvature) / self.input_gain**2
        return 10 * math.log10(emf_squared / (8 * RS) / 1e-3)

    def record(self, t, emf):
        """Differential IF voltage for a source EMF record that repeats over the record's length."""
        current = self.dpdn_gain * self.transconductor(self.input_gain * emf) * self.switching(self.lo_waveform(t))
        frequency = np.fft.rfftfreq(len(t), t[1] - t[0])
        spectrum = np.fft.rfft(current) * self.if_impedance(frequency)

        # The loads compress the IF voltage only; the IF capacitance shorts the products near the LO harmonics.
        band = frequency < LO / 2
        intermediate = np.fft.irfft(np.where(band, spectrum, 0), len(t))
        return intermediate + self.if_compression_per_v2 * intermediate**3 + np.fft.irfft(np.where(band, 0, spectrum), len(t))


# TWO-TONE
TONES = (915e6, 916e6)
RECORD = 1e-6
SAMPLES = 128 * 913  # 128 samples per LO period over the 1 us record


def tone_emf(input_dbm):
    """Peak EMF of one tone of available power input_dbm from RS."""
    return math.sqrt(8 * RS * 1e-3 * 10 ** (input_dbm / 10))


def twotone(mixer, input_dbm):
    """IF tones and third-order products of the model at input_dbm per tone."""
    t = np.arange(SAMPLES) * RECORD / SAMPLES
    amplitude = tone_emf(input_dbm)
    emf = amplitude * sum(np.cos(2 * math.pi * tone * t) for tone in TONES)
    out = mixer.record(t, emf)

    # close the record on itself so the window holds exactly its whole cycles
    t = np.append(t, RECORD)
    out = np.append(out, out[0])
    low, high = (tone - LO for tone in TONES)
    fundamentals = [measure.tone_amplitude(t, out, f, 0.0, RECORD) for f in (low, high)]
    products = [measure.tone_amplitude(t, out, f, 0.0, RECORD) for f in (2 * low - high, 2 * high - low)]
    return {
        "input_dbm": input_dbm,
        "gain_db": measure.gain_db(fundamentals[0], amplitude),
        "im3_low_dbc": measure.gain_db(products[0], fundamentals[0]),
        "im3_high_dbc": measure.gain_db(products[1], fundamentals[1]),
        "iip3_dbm": measure.worst_twotone_iip3_dbm(input_dbm, *fundamentals, *products),
    }


# NOISE AND DYNAMIC RANGE
def noise_floor_dbm(noise_figure_db, bandwidth_hz):
    """Input-referred noise power in the bandwidth."""
    if bandwidth_hz <= 0:
        raise ValueError("noise bandwidth must be positive")
    return KT_DBM_HZ + noise_figure_db + 10 * math.log10(bandwidth_hz)


def sfdr_db(iip3_dbm, noise_dbm):
    return 2.0 / 3.0 * (iip3_dbm - noise_dbm)


def if_noise_density(model, noise_figure_db):
    """Differential IF noise density (V/sqrt(Hz)) that the SSB noise figure and the model's gain imply."""
    kt = 1e-3 * 10 ** (KT_DBM_HZ / 10)
    return math.sqrt(4 * kt * RS * 10 ** (noise_figure_db / 10)) * 10 ** (model.gain_db() / 20)


def if_noise_rms(model, noise_figure_db):
    """IF noise that one strobe of the comparator samples, in the noise bandwidth of the IF pole."""
    return if_noise_density(model, noise_figure_db) * math.sqrt(math.pi / 2 * model.if_pole_hz())
