"""libngspice binding"""

import numpy
import pytest

from essotables.engine.kit import find_kit
from essotables.engine.ngspice import NgSpice, SimulationError, instance


DIVIDER = """* divider
v1 in 0 dc 3
r1 in mid 1k
r2 mid 0 2k
.end
"""

RC_STEP = """* rc step
v1 in 0 pulse 0 1 1n 100p 100p 5n 20n
r1 in out 1k
c1 out 0 1p
.end
"""


@pytest.fixture(scope="module")
def spice():
    return instance()


def deck_path(name: str) -> str:
    return f"ngspice-probe/{name}.spice"


def assert_usable(spice: NgSpice) -> None:
    spice.load(DIVIDER, deck_path("divider"))
    assert spice.run("op", 1)["mid"][0] == pytest.approx(2.0)
    print("  instance usable again")


def assert_reported(error: SimulationError, path: str, message: str) -> None:
    text = str(error)
    print(f"  {error.message}")
    assert path in text
    assert any(message in line for line in error.lines)
    assert message in text


def test_version(spice):
    version = spice.version()
    print(f"library reports {version}")
    assert version.startswith("ngspice-")


def test_second_instance_refused(spice):
    with pytest.raises(RuntimeError):
        NgSpice()
    assert instance() is spice


def test_divider_op(spice):
    spice.load(DIVIDER, deck_path("divider"))
    vectors = spice.run("op", 1)
    print(f"divider: mid {vectors['mid'][0]:.6f} V, v1 {vectors['v1#branch'][0]:.6e} A")
    assert vectors["mid"] == pytest.approx([2.0])
    assert vectors["v(mid)"] == pytest.approx([2.0])
    assert vectors["v1#branch"] == pytest.approx([-1e-3])
    assert vectors["mid"].dtype == numpy.float64


def test_dc_sweep(spice):
    spice.load(DIVIDER, deck_path("divider"))
    vectors = spice.run("dc v1 0 3 0.5", 7)
    print(f"dc sweep: {len(vectors['v-sweep'])} points")
    assert len(vectors["v-sweep"]) == 7
    assert vectors["v-sweep"] == pytest.approx(numpy.linspace(0, 3, 7))
    assert vectors["mid"] == pytest.approx(numpy.linspace(0, 3, 7) * 2 / 3)


def test_run_returns_its_own_plot(spice):
    spice.load(DIVIDER, deck_path("divider"))
    assert len(spice.run("dc v1 0 3 1", 4)["v-sweep"]) == 4
    vectors = spice.run("op", 1)
    print(f"op after dc: {sorted(vectors)}")
    assert "v-sweep" not in vectors
    assert len(vectors["mid"]) == 1


def test_ac_is_complex(spice):
    spice.load("* rc low pass\nv1 in 0 dc 0 ac 1\nr1 in out 1k\nc1 out 0 1n\n.end\n", deck_path("lowpass"))
    vectors = spice.run("ac dec 2 1k 1meg", 7)
    corner = abs(vectors["out"][2])
    print(f"ac: |out| at {vectors['frequency'][2].real:.0f} Hz is {corner:.4f}")
    assert vectors["out"].dtype == numpy.complex128
    assert corner == pytest.approx(1 / abs(1 + 2j * numpy.pi * 1e4 * 1e3 * 1e-9))


def test_transient_point_limit(spice):
    path = deck_path("rc_step")
    spice.load(RC_STEP, path)
    count = len(spice.run("tran 10p 10n", 1_000_000)["time"])
    print(f"rc step: {count} accepted points")

    # run one point short of the count
    spice.load(RC_STEP, path)
    with pytest.raises(SimulationError) as caught:
        spice.run("tran 10p 10n", count - 1)
    assert f"passed its limit of {count - 1} points" in caught.value.message
    assert path in str(caught.value)
    print(f"  limit {count - 1}: {caught.value.message}")

    # run with the count as the limit
    spice.load(RC_STEP, path)
    assert len(spice.run("tran 10p 10n", count)["time"]) == count
    print(f"  limit {count}: passes")


def test_point_limit_halts_a_long_transient(spice):
    spice.load(RC_STEP, deck_path("rc_step"))
    with pytest.raises(SimulationError) as caught:
        spice.run("tran 1f 10n", 500)
    print(f"  {caught.value.message}")
    assert "passed its limit of 500 points" in caught.value.message
    assert "tran simulation interrupted" in caught.value.lines
    assert_usable(spice)


@pytest.mark.parametrize("name, body, message", [
    ("garbled", "v1 in 0 dc 3\nqqq in\nr1 in 0 1k", "could not find a valid modelname"),
    ("short_line", "v1 in 0 dc 3\nr1 in\nr2 in 0 1k", "is not a valid resistor instance line"),
    ("unknown_subckt", "v1 in 0 dc 3\nx1 in 0 nosuch", "unknown subckt"),
    ("unknown_model", "v1 in 0 dc 3\nd1 in 0 nosuch", "can't find model"),
    ("missing_include", ".include /nonexistent/essotables/absent.spice\nv1 in 0 dc 3\nr1 in 0 1k",
     "Could not find include file"),
    ("missing_library", ".lib /nonexistent/essotables/absent.lib tt\nv1 in 0 dc 3\nr1 in 0 1k",
     "Could not find library file"),
])
def test_bad_deck(spice, name, body, message):
    path = deck_path(name)
    print(f"{name}:")
    with pytest.raises(SimulationError) as caught:
        spice.load(f"* {name}\n{body}\n.end\n", path)
    assert_reported(caught.value, path, message)
    assert_usable(spice)


@pytest.mark.parametrize("name, body, analysis, message", [
    ("voltage_loop", "v1 a 0 dc 1\nv2 a 0 dc 2", "op", "simulation(s) aborted"),
    ("sqrt_of_negative", "v1 a 0 dc 1\nb1 b 0 v=sqrt(-v(a))\nr1 b 0 1k", "op", "Timestep too small"),
    ("sweep_into_sqrt", "v1 a 0 dc 1\nb1 b 0 v=sqrt(v(a))\nr1 b 0 1k", "dc v1 1 -1 -0.5", "Timestep too small"),
    ("transient_sqrt", "b1 a 0 v=sqrt(2n-time)\nr1 a 0 1k", "tran 10p 10n", "Timestep too small"),
    ("missing_source", "v1 a 0 dc 1\nr1 a 0 1k", "dc vnone 0 1 0.1", "no such device"),
    ("failed_measure", "v1 in 0 pulse 0 1 1n 100p 100p 5n 20n\nr1 in out 1k\nc1 out 0 1p\n"
     ".meas tran high when v(out)=2 rise=1", "tran 10p 10n", "failed!"),
    ("infinite_current", "v1 a 0 dc 1e300\nr1 a 0 1e-12", "op", "NaN or inf"),
])
def test_failed_run(spice, name, body, analysis, message):
    path = deck_path(name)
    print(f"{name}:")
    spice.load(f"* {name}\n{body}\n.end\n", path)
    with pytest.raises(SimulationError) as caught:
        spice.run(analysis, 100_000)
    text = str(caught.value)
    print(f"  {caught.value.message}")
    assert path in text
    assert message in text
    assert any(line.strip() and line in text for line in caught.value.lines)
    assert_usable(spice)


def test_nan_in_vectors(spice):
    path = deck_path("divider")
    spice.load(DIVIDER, path)
    spice.run("op", 1)
    spice.command("let big = mid * 1e308")
    spice.command("let gap = big - big")
    with pytest.raises(SimulationError) as caught:
        spice.vectors()
    print(f"  {caught.value.message}")
    assert "gap" in caught.value.message
    assert path in str(caught.value)
    assert spice.vectors(["mid"])["mid"] == pytest.approx([2.0])
    assert_usable(spice)


def test_failed_command(spice):
    spice.load(DIVIDER, deck_path("divider"))
    with pytest.raises(SimulationError) as caught:
        spice.command("alter vnone dc = 1.2")
    print(f"  {caught.value.message}")
    assert "no such device or model name vnone" in str(caught.value)
    assert spice.command("alter v1 dc = 6") == []
    assert spice.run("op", 1)["mid"] == pytest.approx([4.0])


def test_warning_is_kept(spice):
    spice.load("* tiny resistor\nv1 a 0 dc 1\nr1 a b 1e-15\nr2 b 0 1k\n.end\n", deck_path("tiny_resistor"))
    vectors = spice.run("op", 1)
    print(f"warnings: {spice.warnings}")
    assert any("Value of resistor r1 is too small" in line for line in spice.warnings)
    assert vectors["b"] == pytest.approx([1.0], rel=1e-6)


def test_kit_model_warning_is_kept(spice):
    deck = f"""* sky130 lvt nfet
.lib {find_kit().model_library} tt
vd d 0 1.8
xm d d 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
.end
"""
    spice.load(deck, deck_path("lvt_nfet"))
    vectors = spice.run("op", 1)
    print(f"kit warnings: {spice.warnings}")
    assert any("Eta0" in line and "is negative" in line for line in spice.warnings)
    assert vectors["vd#branch"][0] < 0
