import math

import pytest

from sutmix import ngspice


def test_rppd_makes_thermal_noise_in_noise_analysis(tmp_path):
    corner = ngspice.corners()["tt_1v20_27c"]
    deck = "* rppd noise check\n" + ngspice.header(corner) + """
vin in 0 dc 0 ac 1
xr in out 0 rppd w=1u l=3.6u b=0
rsense out 0 1e12
vtest copy 0 1
xcopy copy 0 0 rppd w=1u l=3.6u b=0
.control
op
let resistance = -1/i(vtest)
print resistance
noise v(out) vin lin 1 100meg 100meg
setplot noise1
print onoise_spectrum
.endc
.end
"""
    found = ngspice.figures(ngspice.run(deck, tmp_path))
    resistance = found["resistance"]
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * resistance)
    assert found["onoise_spectrum"] == pytest.approx(expected, rel=0.02)
