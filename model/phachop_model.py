"""Behavioural model of the phachop channel: gain, distortion, noise and recovery after reset."""
import dataclasses
import math

import numpy as np

BOLTZMANN = 1.380649e-23
FOLD_BACK = math.pi ** 2 / 8
RANGES = ("hg", "lg")


class ModelError(Exception):
    pass


# PARAMETERS
# Every value is SI and per side of the differential half circuit unless its
# name says otherwise.
@dataclasses.dataclass
class Capacitors:
    cin: float         # input capacitor, Cin
    cfb: float         # high-gain feedback capacitor, Cfb
    cfb_lg: float      # added in low gain, to vcm_out in high gain
    chp: float         # servo injection capacitor, Chp
    cpar: float        # the rest at the OTA input: wiring and the OTA's own input
    cout_lg: float     # output capacitor in both ranges
    cout_hg: float     # output capacitor added in high gain
    cload: float       # the next stage
    c_int: float       # servo integrating capacitor

    def total(self):
        """Every capacitor on the OTA input. Cfb_lg is there in both ranges."""
        return self.cin + self.cfb + self.cfb_lg + self.chp + self.cpar

    def feedback(self, gain_range):
        return self.cfb if gain_range == "hg" else self.cfb + self.cfb_lg

    def output(self, gain_range):
        return self.cout_lg + self.cload + (self.cout_hg if gain_range == "hg" else 0.0)


@dataclasses.dataclass
class Ota:
    gm: float                  # input pair transconductance, 2 di_side/dx
    rout: float                # output resistance of one side
    # Densities in V^2/Hz at the channel input: the block is driven through Cin
    # with the array's other capacitors on its inputs, so each holds the noise
    # gain Ctot/Cin on the OTA's voltage noise and 1/(2 pi f Cin) on the
    # currents into its inputs.
    front_density: float       # devices ahead of the demodulator, at the chopping frequency
    back_frequency: np.ndarray
    back_density: np.ndarray   # devices after the demodulator
    curve_x: np.ndarray        # differential input, outputs held at vcm_out
    curve_current: np.ndarray  # output current of one side
    static_y: np.ndarray       # differential output, open loop at DC
    static_x: np.ndarray       # differential input that holds it


@dataclasses.dataclass
class Switches:
    ron_in: float   # CH_in, in series with Cin
    ron_fb: float   # CH_fb, in series with the feedback capacitors
    ron_hp: float   # CH_hp, in series with Chp


@dataclasses.dataclass
class Servo:
    drive: np.ndarray          # servo input per side, outp - vcm_out (outn mirrored)
    current_p: np.ndarray      # net current into the integrating node of each side, leakage included
    current_n: np.ndarray
    amp_frequency: np.ndarray
    amp_density: np.ndarray    # differential output V^2/Hz of the amplifier, follower and output stage
    r_charge: float            # charge-path resistor to CH_hp

    # The node currents are fractions of a picoampere and carry the
    # simulator's residue of a few tens of femtoamperes, so each figure is a
    # fit over a window rather than one point.
    linear_window = 0.03
    saturated_window = 0.05

    def line(self, current):
        """Least-squares line of one side's current over the linear window: slope and intercept."""
        keep = np.abs(self.drive) <= self.linear_window + 1e-12
        if keep.sum() < 3:
            raise ModelError("fewer than three servo drive points in the linear window")
        slope, intercept = np.polyfit(self.drive[keep], current[keep], 1)
        return float(slope), float(intercept)

    def conductance(self):
        """G: the transconductor's small-signal conductance, the mean of both sides."""
        return (abs(self.line(self.current_p)[0]) + abs(self.line(self.current_n)[0])) / 2

    def leakage(self):
        """Net current into each integrating node with no drive."""
        return self.line(self.current_p)[1], self.line(self.current_n)[1]

    def saturated(self, current, drive):
        """Mean current of one side over the saturated window around a drive."""
        keep = np.abs(self.drive - drive) <= self.saturated_window + 1e-12
        if keep.sum() < 3:
            raise ModelError(f"fewer than three servo drive points near {drive:g} V")
        return float(np.mean(current[keep]))


@dataclasses.dataclass
class Channel:
    caps: Capacitors
    ota: Ota
    switches: Switches
    servo: Servo
    temperature: float           # kelvin
    chop: float = 40e3
    band: tuple = (1.0, 200.0)
    electrode: float = 10e3      # source resistance per side
    electrode_noisy: bool = False  # the noise estimate counts the channel's own noise


def check(channel):
    """Refuse a parameter set that cannot be the channel's."""
    caps = channel.caps
    for name, value in dataclasses.asdict(caps).items():
        if not math.isfinite(value) or value < 0 or (value == 0 and name != "cpar"):
            raise ModelError(f"capacitor {name} = {value!r}")
    for name in ("gm", "rout"):
        value = getattr(channel.ota, name)
        if not math.isfinite(value) or value <= 0:
            raise ModelError(f"OTA {name} = {value!r}")
    if not math.isfinite(channel.ota.front_density) or channel.ota.front_density < 0:
        raise ModelError("OTA front-end density is not a density")
    for name, value in dataclasses.asdict(channel.switches).items():
        if not math.isfinite(value) or value <= 0:
            raise ModelError(f"switch {name} = {value!r}")
    if channel.servo.conductance() <= 0:
        raise ModelError("the servo transconductor has no conductance")
    for name, table in (("OTA back-end density", channel.ota.back_density), ("servo amplifier density", channel.servo.amp_density)):
        if len(table) < 2 or not np.all(np.isfinite(table)) or np.any(table < 0):
            raise ModelError(f"{name} is not a density")
    if channel.temperature <= 0:
        raise ModelError(f"temperature {channel.temperature} K")
    return channel


# GAIN
def feedback_factor(channel, gain_range):
    """beta = Cfb / Ctot."""
    return channel.caps.feedback(gain_range) / channel.caps.total()


def input_factor(channel):
    """a = Cin / Ctot: the share of the input on the OTA input."""
    return channel.caps.cin / channel.caps.total()


def noise_gain(channel):
    """Ctot / Cin: an OTA input volt referred to the channel input."""
    return channel.caps.total() / channel.caps.cin


def ideal_gain(channel, gain_range):
    return channel.caps.cin / channel.caps.feedback(gain_range)


def load_capacitance(channel, gain_range):
    """Output capacitors, the next stage and the feedback capacitor in series with the rest."""
    return channel.caps.output(gain_range) + channel.caps.feedback(gain_range) * (1 - feedback_factor(channel, gain_range))


def ota_gain(channel, gain_range, frequency):
    """A(f) = gm Rout / (1 + j 2 pi f Rout CL)."""
    ota = channel.ota
    return ota.gm * ota.rout / (1 + 2j * math.pi * np.asarray(frequency) * ota.rout * load_capacitance(channel, gain_range))


def loop_gain(channel, gain_range, frequency):
    """T(f) = beta A(f)."""
    return feedback_factor(channel, gain_range) * ota_gain(channel, gain_range, frequency)


def servo_loop_gain(channel, gain_range, frequency):
    """L(f) = (Chp / Cfb) G / (j 2 pi f C_int): the servo path against the feedback capacitor."""
    caps = channel.caps
    return caps.chp / caps.feedback(gain_range) * channel.servo.conductance() / (2j * math.pi * np.asarray(frequency) * caps.c_int)


def closed_loop_gain(channel, gain_range, frequency):
    """H(f) = (Cin / Cfb) T / (1 + T (1 + L)), from the charge balance at the OTA input."""
    loop = loop_gain(channel, gain_range, frequency)
    return ideal_gain(channel, gain_range) * loop / (1 + loop * (1 + servo_loop_gain(channel, gain_range, frequency)))


def high_pass_corner(channel, gain_range):
    """f_HP = (Chp / Cfb) G / (2 pi C_int), where L = 1."""
    caps = channel.caps
    return caps.chp / caps.feedback(gain_range) * channel.servo.conductance() / (2 * math.pi * caps.c_int)


def bandwidth(channel, gain_range):
    """Upper -3 dB frequency against the midband peak."""
    frequency = np.logspace(0, 7, 3501)
    magnitude = np.abs(closed_loop_gain(channel, gain_range, frequency))
    peak = int(np.argmax(magnitude))
    target = magnitude[peak] / math.sqrt(2)
    above = np.nonzero(magnitude[peak:] < target)[0]
    if not len(above):
        raise ModelError("the gain does not fall 3 dB below 10 MHz")
    index = peak + int(above[0])
    return float(np.exp(np.interp(np.log(target), [np.log(magnitude[index]), np.log(magnitude[index - 1])],
                                  [np.log(frequency[index]), np.log(frequency[index - 1])])))


# NOISE
def thermal(channel, resistance):
    """4kTR."""
    return 4 * BOLTZMANN * channel.temperature * resistance


def front_end_density(channel, gain_range="hg"):
    """Input-referred V^2/Hz of the chopped-domain devices, folded by pi^2/8.

    The OTA's front devices, CH_in in series with Cin, CH_fb behind the
    feedback capacitor and CH_hp behind Chp, two switches of each a side."""
    caps, switches = channel.caps, channel.switches
    ota = channel.ota.front_density
    ch_in = 2 * thermal(channel, switches.ron_in)
    ch_fb = 2 * thermal(channel, switches.ron_fb) * (caps.feedback(gain_range) / caps.cin) ** 2
    ch_hp = 2 * thermal(channel, switches.ron_hp) * (caps.chp / caps.cin) ** 2
    return FOLD_BACK * (ota + ch_in + ch_fb + ch_hp)


def log_interpolate(frequency, table_frequency, table_density):
    return np.exp(np.interp(np.log(frequency), np.log(table_frequency), np.log(np.maximum(table_density, 1e-60))))


def back_end_density(channel, frequency):
    """The OTA's devices after the demodulator at baseband."""
    return log_interpolate(frequency, channel.ota.back_frequency, channel.ota.back_density)


def integrator_resistor_density(channel, frequency):
    """Servo output V^2/Hz of its two transconductors: 2 4kTG / (2 pi f C_int)^2."""
    omega = 2 * math.pi * np.asarray(frequency)
    return 2 * thermal(channel, 1.0) * channel.servo.conductance() / (omega * channel.caps.c_int) ** 2


def servo_density(channel, frequency):
    """The servo's output noise on Chp, referred to the input by Chp / Cin.

    The amplifier reaches the output at unity above the integrator's corner,
    the transconductor through C_int and the charge-path resistors directly."""
    servo = channel.servo
    output = (log_interpolate(frequency, servo.amp_frequency, servo.amp_density)
              + integrator_resistor_density(channel, frequency)
              + 2 * thermal(channel, servo.r_charge))
    return (channel.caps.chp / channel.caps.cin) ** 2 * output


def electrode_density(channel):
    return 2 * thermal(channel, channel.electrode) if channel.electrode_noisy else 0.0


def input_density(channel, frequency, gain_range="hg"):
    """Input-referred V^2/Hz of the whole channel at baseband."""
    frequency = np.asarray(frequency, dtype=float)
    return (front_end_density(channel, gain_range) + back_end_density(channel, frequency)
            + servo_density(channel, frequency) + electrode_density(channel))


def integrate(frequency, density):
    """Trapezoid on a log frequency grid."""
    frequency, density = np.asarray(frequency), np.asarray(density)
    return float(np.sum(np.diff(np.log(frequency)) * (density[1:] * frequency[1:] + density[:-1] * frequency[:-1]) / 2))


def band_grid(channel, points_per_decade=200):
    low, high = channel.band
    count = max(int(math.log10(high / low) * points_per_decade), 2) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def noise_shares(channel, gain_range="hg"):
    """Integrated input-referred noise power of each part over the band, V^2."""
    frequency = band_grid(channel)
    width = channel.band[1] - channel.band[0]
    return {
        "front": front_end_density(channel, gain_range) * width,
        "back": integrate(frequency, back_end_density(channel, frequency)),
        "servo": integrate(frequency, servo_density(channel, frequency)),
        "electrode": electrode_density(channel) * width,
    }


def input_noise(channel, gain_range="hg"):
    """Input-referred rms noise over the band."""
    return math.sqrt(sum(noise_shares(channel, gain_range).values()))


# DISTORTION
# One side's output node: CL dy/2dt = i(x) - i_hold(y), with x = a vs - beta y.
# i(x) is the OTA's output current with its outputs held, i_hold(y) the current
# that holds the output at y (the same curve at the input that the static
# transfer curve needs for y), so the output stage's compression acts through
# the loop's own gain at the tone's frequency.
def side_current(channel, x):
    ota = channel.ota
    return np.interp(x, ota.curve_x, ota.curve_current)


def holding_table(channel):
    """i_hold on the static curve's output points, in rising y."""
    ota = channel.ota
    order = np.argsort(ota.static_y)
    static_y = ota.static_y[order]
    return static_y, side_current(channel, ota.static_x[order])


def holding_current(channel, y, table=None):
    """Beyond the measured swing the output cannot go, so the end slopes carry on."""
    static_y, current = table if table is not None else holding_table(channel)
    if y < static_y[0]:
        return current[0] + (current[1] - current[0]) / (static_y[1] - static_y[0]) * (y - static_y[0])
    if y > static_y[-1]:
        return current[-1] + (current[-1] - current[-2]) / (static_y[-1] - static_y[-2]) * (y - static_y[-1])
    return float(np.interp(y, static_y, current))


def output_waveform(channel, gain_range, amplitude, frequency, periods=4, steps=800):
    """Differential output over the last period for an input tone of the given peak amplitude.

    Implicit trapezoid steps with Newton, since the compressed output is stiff."""
    a, beta = input_factor(channel), feedback_factor(channel, gain_range)
    capacitance = load_capacitance(channel, gain_range)
    table = holding_table(channel)
    curve_x, curve_current = channel.ota.curve_x, channel.ota.curve_current
    dt = 1.0 / (frequency * steps)

    def slope(y, t):
        x = a * amplitude * math.sin(2 * math.pi * frequency * t) - beta * y
        return 2.0 / capacitance * (float(np.interp(x, curve_x, curve_current)) - holding_current(channel, y, table))

    y = 0.0
    rise = slope(y, 0.0)
    waveform = np.empty(steps)
    for step in range(periods * steps):
        t = (step + 1) * dt
        guess = y + dt * rise
        for _ in range(30):
            residual = guess - y - dt / 2 * (rise + slope(guess, t))
            delta = 1e-6 * max(abs(guess), 1e-3)
            derivative = 1 - dt / 2 * (slope(guess + delta, t) - slope(guess - delta, t)) / (2 * delta)
            move = residual / derivative
            guess -= move
            if abs(move) < 1e-12:
                break
        else:
            raise ModelError(f"no output step at {t:g} s for {amplitude:g} V")
        y, rise = guess, slope(guess, t)
        if step >= (periods - 1) * steps:
            waveform[step - (periods - 1) * steps] = y
    return waveform


def harmonics(waveform, count=9):
    """Amplitudes of harmonics 1 to count of one whole period."""
    spectrum = np.fft.rfft(waveform) / len(waveform) * 2
    return np.abs(spectrum[1:count + 1])


def thd(channel, gain_range, amplitude, frequency):
    """Harmonics 2 to 9 against the fundamental, in dB."""
    levels = harmonics(output_waveform(channel, gain_range, amplitude, frequency))
    return 20 * math.log10(math.sqrt(float(np.sum(levels[1:] ** 2))) / levels[0])


def amplitude_at_thd(channel, gain_range, frequency, limit_db=-60.0):
    """Largest peak input amplitude whose THD stays at limit_db, by bisection in log amplitude."""
    low, high = 1e-6, 2.0 / ideal_gain(channel, gain_range) * 2
    if thd(channel, gain_range, low, frequency) > limit_db:
        raise ModelError(f"THD is above {limit_db} dB at {low:g} V already")
    if thd(channel, gain_range, high, frequency) < limit_db:
        raise ModelError(f"THD stays below {limit_db} dB up to {high:g} V: the transfer curve does not reach the rails")
    for _ in range(40):
        middle = math.sqrt(low * high)
        if thd(channel, gain_range, middle, frequency) <= limit_db:
            low = middle
        else:
            high = middle
        if high / low < 1.002:
            break
    return low


def dynamic_range(channel, frequency=200.0, limit_db=-60.0):
    """High-gain dynamic range: rms input at limit_db THD over the integrated noise, dB."""
    amplitude = amplitude_at_thd(channel, "hg", frequency, limit_db)
    return 20 * math.log10(amplitude / math.sqrt(2) / input_noise(channel, "hg"))


# RECOVERY AFTER RESET
# rst clears C_int, so after its release each servo side must move by
# Vos Cin / (2 Chp). While the channel output sits on its rail the
# transconductor carries its saturated current, less the node's leakage where
# that opposes it, and the output comes off the rail once the servo is within
# the output swing's worth of its end. The rest settles with f_HP.
def servo_travel(channel, offset):
    return abs(offset) * channel.caps.cin / (2 * channel.caps.chp)


def linear_travel(channel, gain_range, swing):
    """Servo voltage a side still to go when the output re-enters its swing."""
    return abs(swing) * channel.caps.feedback(gain_range) / (2 * channel.caps.chp)


def slew_current(channel, direction, drive):
    """Net current of the slower side for an output railed in the given direction, with the
    leakage as measured. Zero when the leakage wins."""
    servo = channel.servo
    sense_p = math.copysign(1.0, servo.line(servo.current_p)[0])
    sense_n = math.copysign(1.0, servo.line(servo.current_n)[0])
    # Each side's current must have the sign that its own drive gives it.
    along_p = servo.saturated(servo.current_p, direction * drive) * sense_p * direction
    along_n = servo.saturated(servo.current_n, direction * drive) * sense_n * direction
    return max(min(along_p, along_n), 0.0)


def recovery_time(channel, offset, gain_range="hg"):
    """Seconds from reset release until the output is within a tenth of its swing."""
    ota = channel.ota
    swing = float(np.max(ota.static_y)) if offset > 0 else float(np.min(ota.static_y))
    direction = 1.0 if offset > 0 else -1.0
    current = slew_current(channel, direction, abs(swing) / 2)
    travel = servo_travel(channel, offset) - linear_travel(channel, gain_range, swing)
    settle = math.log(10) / (2 * math.pi * high_pass_corner(channel, gain_range))
    if travel <= 0:
        return settle
    if current <= 0:
        return math.inf
    return channel.caps.c_int * travel / current + settle


def worst_recovery(channel, offset=0.3):
    """The slower of the two offset signs."""
    return max(recovery_time(channel, offset), recovery_time(channel, -offset))
