import math
import pathlib

import numpy
import pytest

from model import blocks, compression, link, noise, offset, receiver
from model.rgc import IN, OUT, Rgc, parallel

CASES = pathlib.Path(__file__).parent / "cases" / "model"


def core(**changes):
    """A core with round numbers; the hand answers below are worked from them."""
    values = dict(
        gm1=1e-3, gm2=0.0, gm3=1e-3, gm4=1e-3, gm5=2e-3, gm6=1e-3, gmb5=0.0, gmb6=0.2e-3,
        ro1=100e3, ro2=100e3, ro3=100e3, ro4=100e3, ro5=1e12, ro6=1e12,
        r_s=1e12, r_g=4e3, r_load=1e12,
        c_in_ground=0.0, c_out=0.0, c_boost_ground=1e-21,
        c_gs5=0.0, c_gd5=0.0, c_gs_clamp=0.0, c_gs6=0.0, c_gate6=0.0,
    )
    values.update(changes)
    return Rgc(**values)


def test_parallel():
    assert parallel(2e3, 2e3) == pytest.approx(1e3)
    assert parallel(1e3, 3e3) == pytest.approx(750.0)


# paper, equation (6): (1 m + 0) x (1e7 || 1e7) = 5000
def test_booster_gain_paper():
    assert core().booster_gain_paper() == pytest.approx(5000.0)


# triode form: each side (ro + ro + gm ro ro) = 10.2 Mohm, in parallel 5.1 Mohm
def test_booster_gain_triode():
    rgc = core()
    assert rgc.booster_resistance() == pytest.approx(5.1e6)
    assert rgc.booster_gain() == pytest.approx(5100.0)
    # gm2 reaches the output through the M4 cascode by gm4 ro2 / (1 + gm4 ro2) = 100 / 101
    assert core(gm2=1e-3).booster_transconductance() == pytest.approx(1e-3 + 1e-3 * 100 / 101)


# paper, equation (5): 1 / (1e-6 + 2 m x 10) = 49.9975 ohm with a gain of 9
def test_input_resistance_paper():
    rgc = core(r_s=1e6, gm1=1.8e-6)
    assert rgc.booster_gain_paper() == pytest.approx(9.0)
    assert rgc.input_resistance_paper() == pytest.approx(49.9975, rel=1e-6)


# no capacitance: out sees 1 / (gm6 + gmb6) = 833.3 ohm, in sees 1 / (gm5 (1 + A))
def test_nodal_low_frequency():
    rgc = core()
    s = 2j * math.pi * 1.0
    assert abs(rgc.transimpedance(s)) == pytest.approx(1 / 1.2e-3, rel=1e-4)
    gain = rgc.booster_gain()
    assert abs(rgc.input_impedance(s)) == pytest.approx(1 / (2e-3 * (1 + gain)), rel=1e-3)
    assert rgc.transimpedance(s).real > 0


# the signal current flows in at in and raises out; a current drawn from out lowers it
def test_nodal_signs():
    rgc = core()
    s = 2j * math.pi * 1.0
    assert rgc.nodal(s)[OUT].real > 0
    current = [0, 0, 0, -1.0, 0]
    assert rgc.nodal(s, current=current)[OUT].real < 0
    assert rgc.nodal(s)[IN].real > 0


# input pole alone: 1 pF on in against gm5 (1 + A) with A = 0: -3 dB at 2 mS / (2 pi 1 pF)
def test_input_pole():
    rgc = core(gm1=0.0, c_in_ground=1e-12)
    corner = 2e-3 / (2 * math.pi * 1e-12)
    low = abs(rgc.transimpedance(2j * math.pi * corner / 1000))
    at_corner = abs(rgc.transimpedance(2j * math.pi * corner))
    assert at_corner / low == pytest.approx(1 / math.sqrt(2), rel=1e-3)


# active inductor: its zero is 1 / (2 pi R_G C_gs6) = 994.7 MHz with 4 kohm and 40 fF
def test_output_zero():
    rgc = core(c_gs6=40e-15)
    assert rgc.output_zero_hz() == pytest.approx(994.7e6, rel=1e-3)
    # Z rises towards the zero when nothing else loads out
    assert abs(rgc.transimpedance(2j * math.pi * 500e6)) > abs(rgc.transimpedance(2j * math.pi * 1e6))


def test_postamp_and_buffer():
    postamp = receiver.PostAmplifier(gm=1e-3, r_load=3e3, r_out=3e3, c_out=50e-15, r_avg=40e3, c_avg=5e-12)
    assert abs(postamp.gain(2j * math.pi * 20e6)) == pytest.approx(3.0, rel=2e-3)
    assert postamp.pole_hz() == pytest.approx(1.061e9, rel=1e-3)
    # the averaging RC takes the gain away below its corner of 796 kHz
    assert abs(postamp.gain(2j * math.pi * 1e3)) == pytest.approx(3.0 * 2 * math.pi * 1e3 * 200e-9, rel=1e-3)
    buffer = receiver.Buffer(gm=2e-3, gmb=0.2e-3, g_out=0.1e-3, c_gs=0.0, c_out=100e-15, sink_gm=1e-3)
    assert abs(buffer.gain(0.0)) == pytest.approx(2 / 2.3)
    assert buffer.pole_hz() == pytest.approx(2.3e-3 / (2 * math.pi * 100e-15))


def chain(postamp_pole_hz=None):
    rgc = core()
    c_out = 1.0 / (2 * math.pi * 3e3 * postamp_pole_hz) if postamp_pole_hz else 1e-21
    return receiver.Receiver(
        rgc=rgc,
        postamp=receiver.PostAmplifier(gm=1e-3, r_load=3e3, r_out=3e3, c_out=c_out, r_avg=40e3, c_avg=5e-12),
        buffer=receiver.Buffer(gm=1.0, gmb=0.0, g_out=0.0, c_gs=0.0, c_out=1e-21, sink_gm=0.0),
        bias=receiver.Bias(sink_gm=0.0, sink_gmb=0.0, r_deg=1e3, vcp_diode_r=1e3, vcp_top_r=1e3,
                           vcp_filter_r=0.0, vcp_filter_c=0.0),
        noise={},
        photodiode_c=1e-21,
        photodiode_r=1e-3,
    )


# the stack's own 2 k and the 98 k filter resistor on 1 pF: half the power at 1.59 MHz
def test_vcp_filter_corner():
    bias = receiver.Bias(sink_gm=0.0, sink_gmb=0.0, r_deg=1e3, vcp_diode_r=1e3, vcp_top_r=1e3,
                         vcp_filter_r=98e3, vcp_filter_c=1e-12)
    corner = 1.0 / (2 * math.pi * 100e3 * 1e-12)
    assert bias.vcp_filter(corner) == pytest.approx(0.5)
    assert bias.vcp_filter(corner / 100) == pytest.approx(1.0, abs=1e-3)
    assert bias.vcp_filter(10 * corner) == pytest.approx(1 / 101)


# one pole left at 300 MHz: the bandwidth is that pole; gain 833.3 ohm x 3 less 0.22 %
# for the pole and 0.08 % for the averaging RC at 20 MHz
def test_bandwidth_single_pole():
    receiver_chain = chain(300e6)
    assert receiver_chain.midband_ohm() == pytest.approx(2500.0 * 0.99778 * 0.99920, rel=1e-4)
    # -3 dB from the mid-band figure, which the pole already lowers, lands at 301.8 MHz
    assert receiver_chain.bandwidth_hz() == pytest.approx(301.8e6, rel=1e-3)


def test_bandwidth_needs_a_band():
    with pytest.raises(ValueError):
        chain(1e12).bandwidth_hz()


def test_thermal_noise_density():
    four_kt = 4 * noise.BOLTZMANN * noise.kelvin(27)
    assert four_kt == pytest.approx(1.6577e-20, rel=1e-4)
    # a 1 kohm resistor: 4.07 pA/rtHz
    assert math.sqrt(four_kt / 1e3) == pytest.approx(4.071e-12, rel=1e-3)


def test_q_factor_and_sensitivity():
    assert link.q_factor(1e-12) == pytest.approx(7.034, rel=1e-3)
    assert link.sensitivity(0.1e-6, 0.0, 1e-12) == pytest.approx(2 * 7.034 * 0.1e-6, rel=1e-3)
    assert link.sensitivity(0.1e-6, -0.2e-6, 1e-12) == pytest.approx(2 * (0.7034e-6 + 0.2e-6), rel=1e-3)


# 10 uA pp, 0.1 uA rms, 200 ns: 200 ns ln(5 / 0.7034) = 392.3 ns, 98 bits of 4 ns
def test_longest_run():
    assert link.longest_run(10e-6, 0.1e-6, 0.0, 200e-9, 1e-12) == 98
    assert link.longest_run(1e-6, 0.1e-6, 0.0, 200e-9, 1e-12) == 0


# 5.456 mV um / sqrt(20 x 0.5) = 1.725 mV
def test_threshold_sigma():
    assert offset.threshold_sigma("nfet_01v8_lvt", 20, 0.5) == pytest.approx(1.7253e-3, rel=1e-3)
    assert offset.threshold_sigma("nfet_01v8", 10, 0.15, 4) == pytest.approx(3.356e-3 / math.sqrt(6))
    with pytest.raises(KeyError):
        offset.threshold_sigma("nokit_fet", 1, 1)


def trim(untrimmed_pair_sigma):
    return offset.Offset(
        sigma_pair=untrimmed_pair_sigma, sigma_load=0.0, sigma_follower=0.0, sigma_sink=0.0,
        postamp_gain=1.0, load_drop=0.3, buffer_gain=1.0, sink_over_follower=1.0,
        step=1.5e-3, sigma_comparator=1e-3,
    )


def test_offset_before_and_after_trim():
    small = trim(5e-3)
    assert small.untrimmed_sigma() == pytest.approx(5e-3)
    assert small.untrimmed_mean() == pytest.approx(-0.25 * 1.5e-3)
    assert small.trimmed_mean() == 0.0
    assert small.trimmed_sigma() == pytest.approx(1.5e-3 / math.sqrt(24))
    assert small.trim_range() == pytest.approx((-31.75 * 1.5e-3, 31.25 * 1.5e-3))
    assert small.trim_yield(6e-3) == pytest.approx(1.0, abs=1e-6)


# triangular on (-a, a) with a = 0.75 mV: P(|r| < t) = 1 - (1 - t / a)^2, so the
# 99.73 % point is a (1 - sqrt(0.0027)) = 0.7110 mV, below the 0.9186 mV of 3 sigma
def test_residual_bound_of_the_triangle():
    residual = trim(5e-3)
    assert offset.THREE_SIGMA_SHARE == pytest.approx(0.9973002, rel=1e-7)
    assert residual.residual_bound() == pytest.approx(0.711031e-3, rel=1e-5)
    assert residual.residual_bound() < 3 * residual.trimmed_sigma()
    assert residual.residual_bound(0.75) == pytest.approx(0.375e-3)
    assert residual.residual_share(0.375e-3) == pytest.approx(0.75)
    assert residual.residual_share(0.0) == 0.0
    assert residual.residual_share(1.5e-3) == 1.0
    with pytest.raises(ValueError):
        residual.residual_bound(1.2)


def searches(offset_steps, comparator_steps, crossed):
    """Six-bit search from the MSB, keeping a trial bit while the comparator reads positive."""
    sign = -1.0 if crossed else 1.0
    code = numpy.zeros(len(offset_steps), dtype=int)
    for bit in reversed(range(6)):
        trial = code + (1 << bit)
        code = numpy.where(offset_steps - trial + sign * comparator_steps > 0, trial, code)
    return code


# the held output (x - (c1 + c2 + 1) / 2 steps) against the model, over fixed-seed parts
# whose comparator offsets reach several steps
def test_two_searches_cancel_the_comparator():
    generator = numpy.random.default_rng(7)
    x = generator.uniform(16.0, 48.0, 400_000)
    b = generator.normal(0.0, 3.0, len(x))
    held = x - (searches(x, b, False) + searches(x, b, True) + 1) / 2
    residual = trim(5e-3)
    step = 1.5e-3
    assert numpy.abs(held).max() <= 0.5
    assert numpy.mean(held) * step == pytest.approx(residual.trimmed_mean(), abs=0.003 * step)
    assert numpy.std(held) * step == pytest.approx(residual.trimmed_sigma(), rel=0.005)
    assert numpy.quantile(numpy.abs(held), offset.THREE_SIGMA_SHARE) * step == pytest.approx(
        residual.residual_bound(), rel=0.005)
    # one search alone keeps the comparator's offset
    single = x - searches(x, b, False)
    assert numpy.std(single) > 2.5


# 1 V of spread, the range -47.625 to 46.875 mV widened by 6 - 0.75 mV at each end; with
# a comparator of sigma 10 mV each part loses 2 |b| of the span, on average 2 x 7.979 mV
def test_trim_in_reach():
    def wide(comparator):
        return offset.Offset(
            sigma_pair=1.0, sigma_load=0.0, sigma_follower=0.0, sigma_sink=0.0,
            postamp_gain=1.0, load_drop=0.3, buffer_gain=1.0, sink_over_follower=1.0,
            step=1.5e-3, sigma_comparator=comparator,
        )

    span = 0.5 * (math.erf(52.125e-3 / math.sqrt(2)) - math.erf(-52.875e-3 / math.sqrt(2)))
    assert wide(0.0).in_reach(6e-3) == pytest.approx(span, rel=1e-6)
    assert wide(0.0).trim_yield(6e-3) == pytest.approx(span, rel=1e-6)
    assert wide(10e-3).in_reach(6e-3) == pytest.approx(
        (105e-3 - 2 * 10e-3 * math.sqrt(2 / math.pi)) / math.sqrt(2 * math.pi), rel=1e-3)
    # below half a step the range gets no margin and a share of the residuals is lost
    plain = 0.5 * (math.erf(46.875e-3 / math.sqrt(2)) - math.erf(-47.625e-3 / math.sqrt(2)))
    assert wide(0.0).trim_yield(0.5e-3) == pytest.approx(plain * (1 - (1 - 0.5 / 0.75) ** 2), rel=1e-6)


def test_ekv_fit_recovers_its_device():
    device = compression.Ekv(i_spec=2e-6, slope=1.3, threshold=0.5, body=0.1, source=0.0,
                             u_t=compression.thermal_voltage(27))
    vgs = 0.62
    current = device.current(vgs, 0.0)
    step = 1e-6
    gm = (device.current(vgs + step, 0.0) - device.current(vgs - step, 0.0)) / (2 * step)
    fitted = compression.Ekv.fit(current, gm, 0.1 * gm, vgs, 0.5, 0.0, 27)
    assert fitted.slope == pytest.approx(1.3, rel=1e-4)
    assert fitted.i_spec == pytest.approx(2e-6, rel=1e-4)
    assert fitted.vgs(current, 0.0) == pytest.approx(vgs, abs=1e-6)
    # a source raised by 0.1 V raises the threshold by 10 mV
    assert fitted.vgs(current, 0.1) == pytest.approx(vgs + 0.01, abs=1e-6)


def test_read_figures():
    text = "noise\nm1.gm = 1.5e-3\nv_in = 0.52 \nTotal analysis time = 3\n"
    assert blocks.read_figures(text, ["m1.gm", "v_in"]) == {"m1.gm": 1.5e-3, "v_in": 0.52}


def test_read_figures_missing_fails():
    with pytest.raises(blocks.BlockRunError):
        blocks.read_figures("m1.gm = 1e-3\n", ["m1.gm", "m1.gds"])


@pytest.mark.parametrize("line", ["m1.gm = 1.2.3", "m1.gm = nan", "m1.gm = inf", "m1.gm = 0x12"])
def test_read_figures_garbled_fails(line):
    with pytest.raises(blocks.BlockRunError):
        blocks.read_figures(line + "\n", ["m1.gm"])


def test_block_figure_missing_from_a_run_fails():
    figures = {f"m1.{name}": 1.0 for name in blocks.DEVICE_PARAMETERS if name != "gm"}
    with pytest.raises(KeyError):
        blocks.device(figures, "m1")


def test_spice_numbers():
    assert blocks.spice_number("1.5f") == pytest.approx(1.5e-15)
    assert blocks.spice_number("2.2MEG") == pytest.approx(2.2e6)
    assert blocks.spice_number("3e-15") == pytest.approx(3e-15)
    with pytest.raises(blocks.BlockRunError):
        blocks.spice_number("abc")


# wiring of the drawn cells by receiver net, coupling counted on both of its nets
def test_drawn_wiring():
    wiring = blocks.drawn_wiring(CASES / "extracted.spice", CASES / "receiver_open.spice")
    assert wiring["in"] == pytest.approx(5e-15)
    assert wiring["rgc_out"] == pytest.approx(3e-15 + 2e-15 + 4e-15)
    assert wiring["boost"] == pytest.approx(2e-15)
    assert wiring["xrgc.gate6"] == pytest.approx(1.5e-15)
    assert wiring["outp"] == pytest.approx(6e-15)
    assert "gate5" not in wiring


def test_drawn_wiring_needs_the_core():
    with pytest.raises(blocks.BlockRunError):
        blocks.drawn_wiring(CASES / "no_core.spice", CASES / "receiver_open.spice")


def test_schematic_copy_rename_and_widen(tmp_path):
    source = tmp_path / "rgc.spice"
    source.write_text(".subckt rgc vdd vss in out\nXM1 a in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=27 nf=3\n.ends\n")
    target = tmp_path / "copy.spice"
    blocks.schematic_copy(source, target, "rgc", {"xm1": 2.0})
    text = target.read_text()
    assert ".subckt rgc_schematic " in text
    assert " W=54 " in text
    with pytest.raises(blocks.BlockRunError):
        blocks.schematic_copy(source, target, "rgc", {"xm9": 2.0})
    with pytest.raises(blocks.BlockRunError):
        blocks.schematic_copy(source, target, "postamp")


# every leaf instance of receiver_open points at its schematic copy
def test_schematic_receiver(tmp_path):
    target = tmp_path / "receiver.spice"
    blocks.schematic_receiver(blocks.ROOT / "cells/receiver.spice", target)
    text = target.read_text()
    assert text.startswith(".subckt receiver_schematic ")
    for cell in blocks.LEAVES:
        assert f" {cell}_schematic\n" in text
    with pytest.raises(blocks.BlockRunError):
        blocks.schematic_receiver(CASES / "receiver_open.spice", target)


def noisy_chain():
    chain_with_noise = chain(300e6)
    chain_with_noise.noise = {name: (1e-24, 0.0) for name in blocks.NOISE_DEVICES}
    chain_with_noise.noise["pair"] = (4e-24, 1e-17)
    return chain_with_noise


# post-amplifier: two sides of (pair + 4kT/R_L) into 3 kohm, buffer gain 1, 1 kHz
def test_noise_of_the_postamp():
    densities = noise.output_density(noisy_chain(), 1e3, 27)
    four_kt = 4 * noise.BOLTZMANN * noise.kelvin(27)
    per_side = 4e-24 + 1e-17 / 1e3 + four_kt / 3e3
    assert densities["post-amplifier"] == pytest.approx(2 * per_side * 3e3 ** 2, rel=1e-3)


# R_avg well below the averaging corner: 4kT R_avg on the reference, times (gm R)^2 = 9
def test_noise_of_the_average_below_its_corner():
    densities = noise.output_density(noisy_chain(), 1e3, 27)
    four_kt = 4 * noise.BOLTZMANN * noise.kelvin(27)
    assert densities["R_avg"] == pytest.approx(four_kt * 40e3 * 9, rel=2e-3)


def test_noise_input_reference():
    receiver_chain = noisy_chain()
    total = sum(noise.output_density(receiver_chain, 20e6, 27).values())
    assert noise.input_density(receiver_chain, 27) == pytest.approx(
        math.sqrt(total) / abs(receiver_chain.transimpedance(20e6)))


# 2 (7.034 x 0.35 + 0.2) / 0.8 = 6.655 uA; the offset's sign does not matter
def test_sensitivity_with_the_eye():
    assert link.sensitivity(0.35e-6, 0.2e-6, 1e-12, 0.8) == pytest.approx(6.6551e-6, rel=1e-4)
    negative = link.sensitivity(0.35e-6, -0.2e-6, 1e-12, 0.8)
    assert negative == link.sensitivity(0.35e-6, 0.2e-6, 1e-12, 0.8)
    assert link.sensitivity(0.35e-6, 0.2e-6, 1e-12, 1.25) == pytest.approx(6.6551e-6 * 0.8 / 1.25, rel=1e-4)
    for closed in (0.0, -0.1, math.nan):
        with pytest.raises(ValueError):
            link.sensitivity(0.35e-6, 0.2e-6, 1e-12, closed)


# bits 0 1 1 0 with a 1.6 ns edge sampled every 0.4 ns: the rise ramps from the launch of
# the second bit, the fall from the launch of the last, and the wrap-around is flat
def test_pattern_current():
    current = link.pattern_current([0, 1, 1, 0], 10, edge=1.6e-9)
    assert current[:10] == pytest.approx([0.0] * 10)
    assert current[10:16] == pytest.approx([0.0, 0.25, 0.5, 0.75, 1.0, 1.0])
    assert current[20:30] == pytest.approx([1.0] * 10)
    assert current[30:36] == pytest.approx([1.0, 0.75, 0.5, 0.25, 0.0, 0.0])
    # the first bit follows the last one of the period before it
    assert link.pattern_current([1, 0], 10, edge=1.6e-9)[:3] == pytest.approx([0.0, 0.25, 0.5])


def flat(ohm):
    return lambda frequency: numpy.full(len(frequency), complex(ohm))


def low_pass(corner_hz):
    return lambda frequency: 1.0 / (1.0 + 1j * frequency / corner_hz)


def high_pass(time_constant):
    def response(frequency):
        s_tau = 2j * math.pi * frequency * time_constant
        return s_tau / (1 + s_tau)
    return response


def test_eye_factor_of_a_flat_response():
    assert link.eye_factor(flat(2e3)) == pytest.approx(1.0, abs=1e-9)
    # an inverting chain is read with ones low
    assert link.eye_factor(flat(-2e3)) == pytest.approx(1.0, abs=1e-9)
    # a delay of 2.5 bits is found
    delayed = lambda frequency: 2e3 * numpy.exp(-2j * math.pi * frequency * 10e-9)
    assert link.eye_factor(delayed) == pytest.approx(1.0, abs=1e-9)


def first_order_steady(bits, time_constant, samples_per_bit, edge, high):
    """Periodic response of one pole to the ramped pattern, stepped exactly between breakpoints."""
    unit = 4e-9
    count = len(bits)
    levels = [float(bit) for bit in bits]
    corners_t, corners_u = [], []
    for index in range(count):
        corners_t += [index * unit, index * unit + edge]
        corners_u += [levels[index - 1], levels[index]]
    corners_t.append(count * unit)
    corners_u.append(levels[-1])
    sample_times = [index * unit / samples_per_bit for index in range(count * samples_per_bit)]
    times = sorted(set(sample_times + corners_t))
    inputs = numpy.interp(times, corners_t, corners_u)

    def one_period(start):
        value, samples = start, []
        wanted = iter(sample_times)
        next_sample = next(wanted)
        for index in range(len(times) - 1):
            if next_sample is not None and abs(times[index] - next_sample) < 1e-15:
                samples.append(inputs[index] - value if high else value)
                next_sample = next(wanted, None)
            span = times[index + 1] - times[index]
            slope = (inputs[index + 1] - inputs[index]) / span
            decay = math.exp(-span / time_constant)
            value = (inputs[index] + slope * span - slope * time_constant
                     + (value - inputs[index] + slope * time_constant) * decay)
        return value, numpy.array(samples)

    # the state after a period from zero gives the periodic start in closed form
    end, _ = one_period(0.0)
    start = end / (1 - math.exp(-count * unit / time_constant))
    return one_period(start)[1]


def widest_inner(samples, bits, samples_per_bit):
    bits = numpy.asarray(bits, dtype=bool)
    launches = numpy.arange(len(bits)) * samples_per_bit
    best = -math.inf
    for delay in range(len(samples)):
        read = samples[(launches + delay) % len(samples)]
        best = max(best, read[bits].min() - read[~bits].max())
    return best


# PRBS-7 with 0.4 ns edges through a 250 MHz pole and through the 200 ns average, each
# against a time-domain run of the same pole
@pytest.mark.parametrize("high", [False, True])
def test_eye_factor_of_one_pole(high):
    from lumen import prbs
    bits = prbs.prbs7(127)
    if high:
        time_constant = 200e-9
        response = high_pass(time_constant)
        omega = 2 * math.pi * 20e6 * time_constant
        reference = omega / math.hypot(1, omega)
    else:
        time_constant = 1 / (2 * math.pi * 250e6)
        response = low_pass(250e6)
        reference = 1 / math.hypot(1, 20 / 250)
    expected = widest_inner(first_order_steady(bits, time_constant, 32, 0.4e-9, high), bits, 32) / reference
    assert link.eye_factor(response, samples_per_bit=32) == pytest.approx(expected, rel=2e-4)
    assert expected == pytest.approx(0.8757 if high else 0.9980, abs=2e-4)


# four ones and four zeros with square edges through the 200 ns average: the output leaps
# to V = 1 / (1 + exp(-16 / 200)) on each rise and droops, so at the launch of each bit
# the inner eye is 2 V exp(-12 / 200)
def test_eye_factor_of_a_square_wave_through_the_average():
    omega = 2 * math.pi * 20e6 * 200e-9
    leap = 1 / (1 + math.exp(-16 / 200))
    expected = 2 * leap * math.exp(-12 / 200) / (omega / math.hypot(1, omega))
    found = link.eye_factor(high_pass(200e-9), [1, 1, 1, 1, 0, 0, 0, 0], edge=0.0)
    assert found == pytest.approx(expected, rel=2e-4)
    assert found == pytest.approx(0.98019, rel=1e-4)


def test_eye_factor_rejects_bad_input():
    for bits in ([1] * 8, [0] * 8, [0, 1, 2, 1], [[0, 1], [1, 0]]):
        with pytest.raises(ValueError):
            link.eye_factor(flat(1e3), bits)
    with pytest.raises(ValueError):
        link.eye_factor(lambda frequency: numpy.full(len(frequency), math.nan + 0j))
    with pytest.raises(ValueError):
        link.eye_factor(lambda frequency: numpy.ones(3, dtype=complex))
    with pytest.raises(ValueError):
        link.eye_factor(flat(0.0))
    with pytest.raises(ValueError):
        link.eye_factor(flat(1e3), edge=5e-9)


# the eye of a response too slow for the pattern closes, and the sensitivity refuses it
def test_closed_eye():
    closed = link.eye_factor(low_pass(5e6))
    assert closed < 0
    with pytest.raises(ValueError):
        link.sensitivity(0.35e-6, 0.2e-6, 1e-12, closed)


def single_pole_noise_chain(corner_hz):
    """Post-amplifier noise alone, flat, through its own output pole; every other source is negligible."""
    receiver_chain = chain(corner_hz)
    receiver_chain.noise = {name: (0.0, 0.0) for name in blocks.NOISE_DEVICES}
    receiver_chain.noise["pair"] = (1e-18, 0.0)
    return receiver_chain


# 2 (1e-18 + 4kT / 3 kohm) (3 kohm)^2 over f_c (atan(f2 / f_c) - atan(f1 / f_c)), which
# tends to pi / 2 f_c once the stop is far above the pole
@pytest.mark.parametrize("corner_hz", [30e6, 300e6])
def test_noise_at_the_decision_through_one_pole(corner_hz):
    receiver_chain = single_pole_noise_chain(corner_hz)
    density = 2 * (1e-18 + 4 * noise.BOLTZMANN * noise.kelvin(27) / 3e3) * 3e3 ** 2

    def closed_form(stop_hz):
        band = corner_hz * (math.atan(stop_hz / corner_hz) - math.atan(noise.START_HZ / corner_hz))
        return math.sqrt(density * band) / receiver_chain.midband_ohm()

    decision, parts = noise.integrated(receiver_chain, 27, noise.DECISION_STOP_HZ)
    assert decision == pytest.approx(closed_form(3e9), rel=2e-4)
    assert parts["post-amplifier"] == pytest.approx(decision, rel=1e-4)
    assert noise.integrated(receiver_chain, 27)[0] == pytest.approx(closed_form(180e6), rel=2e-4)
    if corner_hz == 30e6:
        limit = math.sqrt(density * math.pi / 2 * corner_hz) / receiver_chain.midband_ohm()
        assert decision == pytest.approx(limit, rel=4e-3)


def test_noise_needs_a_band():
    with pytest.raises(ValueError):
        noise.integrated(noisy_chain(), 27, noise.START_HZ)
