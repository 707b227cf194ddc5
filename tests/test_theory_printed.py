from pathlib import Path

import pytest
import sympy as sp

from dhara.theory import derive as d
from dhara.theory import printed, report
from dhara.theory.printed import Entry

ROOT = Path(__file__).resolve().parent.parent
MU = d.MU
FACTOR = d.C2 / (d.C1 + d.C2 + d.CM)


@pytest.fixture(scope="module")
def listed():
    return [(entry, printed.verdict(entry)) for entry in printed.entries()]


def test_committed_table_is_the_generated_one(listed):
    assert (ROOT / "doc" / "derivation_table.rst").read_text() == report.render(listed)


@pytest.mark.parametrize("section, quantity, expected", [
    ("2.2", "Vs(n) of the basic integrator", "agrees"),
    ("2.2", "alpha", "differs; with k read as C1 / C2: differs"),
    ("3.1", "feedback factor K", "agrees"),
    ("3.1", "effective load CLef", "agrees"),
    ("3.3.1", "VM(0+)", "agrees"),
    ("3.3.4", "slew time TSR", "differs; with k read as CE / CI: differs"),
    ("3.3.5", "dynamic error", "agrees as 1/A0 tends to 0"),
    ("3.3.5", "error seen for a step from rest", "agrees"),
    ("3.4", "final value of the voltage amplifier", "differs; with k read as CE / CI: agrees"),
    ("3.5.1", "least A0", "differs"),
    ("3.5.1", "least fT, with the window at Te / 2", "agrees"),
])
def test_verdicts_of_the_main_formulas(listed, section, quantity, expected):
    found = [result for entry, result in listed if (entry.section, entry.quantity) == (section, quantity)]
    assert found == [expected]


def test_every_section_of_the_issue_is_checked(listed):
    sections = {entry.section for entry, _ in listed}
    assert sections == {"2.1", "2.2", "3.1", "3.3.1", "3.3.2", "3.3.3", "3.3.4", "3.3.5", "3.4", "3.5.1"}


# the comparison itself, on small made-up entries

def _entry(printed_side, derived_side, **options):
    return Entry("3.1", "case", printed_side, derived_side, **options)


def test_the_same_expression_in_another_form_agrees():
    assert printed.verdict(_entry(d.C2 / (d.C1 + d.C2 + d.CM), 1 / (1 + (d.C1 + d.CM) / d.C2))) == "agrees"


def test_a_factor_just_off_differs():
    near = sp.Rational(1000001, 1000000)
    assert printed.verdict(_entry(near * FACTOR, FACTOR)) == "differs"


def test_a_swapped_sign_differs():
    assert printed.verdict(_entry(-FACTOR, FACTOR)) == "differs"


def test_first_order_agreement_and_a_wrong_first_order_term():
    exact = -MU / (FACTOR + MU)
    assert printed.verdict(_entry(-MU / FACTOR, exact, small=(MU,))) == "agrees to first order in 1/A0"
    assert printed.verdict(_entry(-2 * MU / FACTOR, exact, small=(MU,))) == "differs"
    assert printed.verdict(_entry(-MU / FACTOR, exact)) == "differs"


def test_agreement_in_a_limit():
    x, beta = printed.X, printed.BETA
    assert printed.verdict(_entry(-beta / x, -beta / 2 * sp.cot(x / 2), near=(x, 0))) == "agrees as omega Te tends to 0"
    assert printed.verdict(_entry(-beta / (2 * x), -beta / 2 * sp.cot(x / 2), near=(x, 0))) == "differs"


def test_the_sign_of_k_is_read_both_ways():
    kp = printed.KP
    assert printed.verdict(_entry(kp, -d.CE / d.CI, flip=True)) == "agrees"
    assert printed.verdict(_entry(kp, d.CE / d.CI, flip=True)) == "differs; with k read as CE / CI: agrees"
    assert printed.verdict(_entry(kp, 2 * d.CE / d.CI, flip=True)) == "differs; with k read as CE / CI: differs"


def test_shown_forms_are_the_compared_ones(listed):
    # the table shows shorter forms for a few entries; the final value's must equal what is compared
    entry = next(entry for entry, _ in listed if entry.quantity == "final value Vs(inf)")
    assert sp.simplify(entry.shown[1].subs(d.K, d.CI / (d.CI + d.CE + d.CM)) - entry.derived) == 0
