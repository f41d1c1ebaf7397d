import math

import pytest

from benches import noise_post

LOG = """
held_uv = 100.0
hold_gain = 0.8
path_gain = 0.5
release_out_nv = 4.5
"""


def test_terms_give_the_input_referred_sum():
    terms = noise_post.read_terms(LOG)
    held = 100e-6 / math.sqrt(2e9) / 0.8 * 1e9
    after = 4.5 / (0.5 * 0.9003163)
    assert noise_post.input_referred_nv(terms) == pytest.approx(math.hypot(held, after), rel=1e-5)


def test_missing_term_fails():
    with pytest.raises(ValueError):
        noise_post.read_terms(LOG.replace("path_gain = 0.5", ""))


def test_garbled_term_fails():
    with pytest.raises(ValueError):
        noise_post.read_terms(LOG.replace("hold_gain = 0.8", "hold_gain = zero"))
