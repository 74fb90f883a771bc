import pytest

from benches.cal import LEAKAGE_CODES, leakage_parameters, steering

UNITS_I = ([0.61, 1.22, 2.47, 4.90, 9.80, 19.70], 0.62)
UNITS_Q = ([0.60, 1.25, 2.44, 4.95, 9.71, 19.66], 0.59)
RESET = complex(5.0, -3.0)
SLOPE_I = complex(0.30, -0.20)
SLOPE_Q = complex(0.18, 0.33)


def transistors(code_i, code_q, carry_i, carry_q):
    """A leakage map that is linear in each DAC's steered current, plus an error on each axis
    wherever its bit 5 is clear, as a major carry that the unit currents do not show."""
    leak = RESET + SLOPE_I * (steering(*UNITS_I, code_i) - steering(*UNITS_I, 32))
    leak += SLOPE_Q * (steering(*UNITS_Q, code_q) - steering(*UNITS_Q, 32))
    return leak + (0 if code_i & 32 else carry_i) + (0 if code_q & 32 else carry_q)


def model(parameters, code_i, code_q):
    """The leakage of the Verilog-A model at a code pair."""
    def part(name):
        return complex(parameters[f"{name}_re"], parameters[f"{name}_im"])

    leak = part("l0") + part("ai") * (code_i - 32) + part("aq") * (code_q - 32)
    for bit in range(6):
        set_i = (code_i >> bit & 1) - (bit == 5)
        set_q = (code_q >> bit & 1) - (bit == 5)
        leak += set_i * part(f"ei{bit}") + set_q * part(f"eq{bit}")
    return leak


@pytest.mark.parametrize("carry_i, carry_q", [(complex(1.35, 0.57), complex(1.25, -2.96)), (0j, complex(-2.0, 1.0)),
                                              (complex(-2.0, 1.0), 0j)])
def test_model_follows_the_transistors_at_every_code(carry_i, carry_q):
    phasors = [transistors(*codes, carry_i, carry_q) for codes in LEAKAGE_CODES]
    parameters = leakage_parameters(phasors, UNITS_I, UNITS_Q)
    worst = max(abs(model(parameters, code_i, code_q) - transistors(code_i, code_q, carry_i, carry_q))
                for code_i in range(64) for code_q in range(64))
    assert worst < 1e-9


def test_missing_carry_phasor_fails():
    phasors = [transistors(*codes, 0j, 0j) for codes in LEAKAGE_CODES[:3]]
    with pytest.raises(ValueError):
        leakage_parameters(phasors, UNITS_I, UNITS_Q)
