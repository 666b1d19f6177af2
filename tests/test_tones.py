import pytest

from lobandmixer import tones
from lobandmixer.waves import BenchError

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"


def test_a_mismatch_header_is_a_sample():
    header = f".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch\n.lib {MODELS}/cornerMOShv.lib mos_tt_mismatch\n"
    assert tones.is_sample(header)


def test_a_corner_header_is_not_a_sample():
    assert not tones.is_sample(f".lib {MODELS}/cornerMOSlv.lib mos_ss\n.lib {MODELS}/cornerRES.lib res_wcs\n")


def test_a_header_without_the_mos_models_fails():
    with pytest.raises(BenchError):
        tones.is_sample(f".lib {MODELS}/cornerRES.lib res_typ\n")
