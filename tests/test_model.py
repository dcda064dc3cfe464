import math
import pathlib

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
        bias=receiver.Bias(sink_gm=0.0, sink_gmb=0.0, r_deg=1e3, vcp_diode_r=1e3, vcp_top_r=1e3),
        noise={},
        photodiode_c=1e-21,
        photodiode_r=1e-3,
    )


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
    assert small.untrimmed_mean() == pytest.approx(-0.75 * 1.5e-3)
    assert small.trimmed_mean() == pytest.approx(0.75e-3)
    assert small.trimmed_sigma() == pytest.approx(math.hypot(1.5e-3 / math.sqrt(12), 1e-3))
    assert small.trim_range() == pytest.approx((-31.25 * 1.5e-3, 31.75 * 1.5e-3))
    assert small.trim_yield(6e-3) == pytest.approx(1.0, abs=1e-6)
    # a spread far past the range: the yield is the share within reach, about 0.4 of 1 V spread
    wide = trim(1.0)
    assert wide.trim_yield(6e-3) == pytest.approx(0.0424, rel=0.02)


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


# wiring of the core by net, coupling counted on both of its nets
def test_core_wiring():
    wiring = blocks.core_wiring(CASES / "extracted.spice")
    assert wiring["in"] == pytest.approx(5e-15)
    assert wiring["out"] == pytest.approx(3e-15 + 2e-15)
    assert wiring["boost"] == pytest.approx(2e-15)
    assert wiring["gate6"] == 0.0


def test_core_wiring_needs_the_core():
    with pytest.raises(blocks.BlockRunError):
        blocks.core_wiring(CASES / "no_core.spice")


def test_schematic_core_rename_and_widen(tmp_path):
    source = tmp_path / "rgc.spice"
    source.write_text(".subckt rgc vdd vss in out\nXM1 a in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=27 nf=3\n.ends\n")
    target = tmp_path / "copy.spice"
    blocks.schematic_core(source, target, {"xm1": 2.0})
    text = target.read_text()
    assert ".subckt rgc_schematic " in text
    assert " W=54 " in text
    with pytest.raises(blocks.BlockRunError):
        blocks.schematic_core(source, target, {"xm9": 2.0})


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
