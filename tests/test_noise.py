import pytest

from lumen import noise

LISTING = """inoise_total = 1.0e-07
onoise_total = 5.0000000000e-04
onoise_total.m.xdut.xrgc.xmsink.msky130_fd_pr__nfet_01v8 = 3.0000000000e-04
onoise_total.m.xdut.xrgc.xmsink.msky130_fd_pr__nfet_01v8.id = 2.9000000000e-04
onoise_total.m.xdut.xrgc.xmsink.msky130_fd_pr__nfet_01v8.1overf = 1.0000000000e-05
onoise_total.r.xdut.xrgc.xrg.rbody = 4.0000000000e-04
onoise_total_rpd = 1.0000000000e-06
onoise_total_rpd_thermal = 1.0000000000e-06
""".splitlines()


def test_devices_ranked_and_referred_to_the_input():
    ranked = noise.largest(noise.contributions(LISTING), transimpedance=2500.0, count=2)
    names = [name for name, _, _ in ranked]
    assert names == ["r.xdut.xrgc.xrg.rbody", "m.xdut.xrgc.xmsink.msky130_fd_pr__nfet_01v8"]
    # 0.4 mV over 2.5 kohm is 160 nA, and 0.16 of 0.25 (uV^2 units) is 64 % of the power
    assert ranked[0][1] == pytest.approx(160.0)
    assert ranked[0][2] == pytest.approx(0.16 / (0.16 + 0.09 + 1e-6), rel=1e-6)


def test_order_does_not_matter():
    reordered = [LISTING[0], LISTING[5], LISTING[1], LISTING[4], LISTING[2]]
    ranked = noise.largest(noise.contributions(reordered), transimpedance=2500.0, count=1)
    assert ranked[0][0] == "r.xdut.xrgc.xrg.rbody"


def test_mechanisms_are_not_devices():
    found = noise.contributions(LISTING)
    assert "rpd" in found and "rpd_thermal" not in found
    assert not any(name.endswith((".id", ".1overf")) for name in found)


def test_empty_or_garbled_listing_fails():
    with pytest.raises(ValueError):
        noise.contributions([])
    with pytest.raises(ValueError):
        noise.contributions(["onoise_total.m.x = not-a-number", "something else"])
    with pytest.raises(ValueError):
        noise.contributions(LISTING + ["onoise_total.m.xdut.xbuffer.xmfp = 1.0e-05 V"])
    with pytest.raises(ValueError):
        noise.largest(noise.contributions(LISTING), transimpedance=0.0)
