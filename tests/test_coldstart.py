# Cold-start bench tests

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import coldstart  # noqa: E402
from model import fit  # noqa: E402

VDD = 0.7
FREF = 312.5e6
TREF = 1 / FREF
TOOLS = all(shutil.which(tool) for tool in ("ngspice", "verilator", "openvaf"))


# A model with a period law in the band code and a pump DAC in 1.2x steps

def band_curve(band, scale=1.0):
    preset = scale / (0.125e-9 + band * 0.0085e-9)
    points = [0.557 * preset, preset, 1.166 * preset]
    return {"points": points, "volts": list(fit.POINTS), "curve": fit.quadratic(fit.POINTS, points)}


def synthetic_model(scale=1.0, bands=(0, 10, 20, 31)):
    up = 2.79e-6 * 1.2 ** np.arange(fit.CODES)
    return {
        "bands": {band: band_curve(band, scale) for band in bands},
        "pump": {"up": up, "down": up.copy(), "acquire": 0.1 * up, "shape": None, "charges": {}},
        "mux": 0.103, "div_flop": 30e-12, "refd_delay": 31.5e-12, "trim_lsb": 1.18e-12,
        "trim_range": (-38e-12, 36.5e-12), "c1": 250e-15, "c2": 25e-15, "r1": 150e3,
        "vdd": VDD, "fref": FREF,
    }


# Wrapper bit order

def wrapper_text():
    return (ROOT / "model" / "ctrl_wrap.v").read_text()


def connections():
    return {name: (vector, int(bit)) for name, vector, bit
            in re.findall(r"\.(\w+)\s*\((in|out|readout)\[(\d+)(?::\d+)?\]\)", wrapper_text())}


def check_order(names, ports):
    """Every signal's place in the bench's list against its bit in the wrapper."""
    found = connections()
    width = len(names)
    for place, name in enumerate(names):
        field = re.fullmatch(r"([A-Za-z_]+?)(\d+)", name)
        if field and field[1] in found:
            vector, top = found[field[1]]
            bit = top - (max(int(n[len(field[1]):]) for n in names if re.fullmatch(field[1] + r"\d+", n))
                         - int(field[2]))
        else:
            vector, bit = found[name]
        assert vector in ports and bit == width - 1 - place, name


def test_wrapper_ports_follow_the_bench_order():
    print("checking each signal's bit in the wrapper against the bench's order")
    check_order(coldstart.INPUTS, ("in",))
    for port, names in coldstart.OUTPUTS.items():
        check_order(names, (port,))


def run_icarus(tmp_path, steps):
    """Drive the wrapper with input words by name; the out and readout words after each step."""
    lines = ["`timescale 1ns/1ps", "module bench;", "  reg [22:0] in;", "  wire [29:0] out;",
             "  wire [13:0] readout;", "  ctrl_wrap dut(.in(in), .out(out), .readout(readout));",
             "  initial begin"]
    for word in steps:
        value = 0
        for name in coldstart.INPUTS:
            value = 2 * value + int(word.get(name, 0))
        lines += [f"    in = 23'd{value};", "    #1;", '    $display("%b %b", out, readout);']
    lines += ["    $finish;", "  end", "endmodule"]
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join(lines) + "\n")
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench), str(ROOT / "model" / "ctrl_wrap.v"),
                    str(ROOT / "rtl" / "mdll_ctrl.sv")], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    words = [line.split() for line in done.stdout.splitlines() if re.fullmatch(r"[01]{30} [01]{14}", line)]
    assert len(words) == len(steps)
    return words


def decode(words):
    """Signals by name from an out and a readout word, through the bench's order."""
    bits = {}
    for port, word in zip(("out", "readout"), words):
        names = coldstart.OUTPUTS[port]
        assert len(word) == len(names)
        bits |= {name: int(bit) for name, bit in zip(names, word)}

    def field(prefix, width):
        return sum(bits[f"{prefix}{bit}"] << bit for bit in range(width))

    return bits | {"BAND": field("BAND", 5), "PDAC": field("PDAC", 4), "SDLY": field("SDLY", 5),
                   "TRIM": field("TRIM", 6), "NSEL": field("NSEL", 3), "state": field("rdata", 4)}


@pytest.mark.skipif(not shutil.which("iverilog"), reason="Icarus Verilog is not installed")
def test_wrapper_carries_a_known_vector(tmp_path):
    print("driving the wrapper in Icarus: reset, an NDIV write of 3, then a read of the state")
    status = {"addr3": 1}
    write = {"rst_n": 1, "we": 1, "addr0": 1, "wdata1": 1, "wdata0": 1}
    steps = [status, status | {"rst_n": 1}, write, write | {"clk": 1}, status | {"rst_n": 1},
             status | {"rst_n": 1, "clk": 1}]
    words = [decode(word) for word in run_icarus(tmp_path, steps)]

    # Reset values
    after_reset = words[0]
    assert (after_reset["BAND"], after_reset["PDAC"], after_reset["SDLY"], after_reset["TRIM"]) == (16, 6, 16, 32)
    assert after_reset["NSEL"] == 7 and after_reset["state"] == 0
    assert after_reset["PRESET"] == 1 and after_reset["ACQ"] == 1
    assert after_reset["BIAS_EN"] == 0 and after_reset["LOCKED"] == 0 and after_reset["CNT_EN"] == 0

    # The write lands on the clock, and the sequencer leaves RESET on the same edge
    assert words[3]["NSEL"] == 3
    assert words[4]["state"] == 1 and words[4]["BIAS_EN"] == 1
    assert words[5]["state"] == 1 and words[5]["FORCE"] == 0


def test_cosim_line_follows_the_built_port_order():
    print("checking the d_cosim nodes against the port lists that vlnggen writes")
    inputs = "/* Generated code: do not edit. */\nVL_DATA(,in,22,0)\n"
    outputs = "/* Generated code: do not edit. */\nVL_DATA(,out,29,0)\nVL_DATA(,readout,13,0)\n"
    line = coldstart.cosim_line(inputs, outputs)
    ins, outs = re.findall(r"\[([^\]]*)\]", line)
    assert ins.split()[0] == "dclk" and ins.split()[1] == "drstn" and len(ins.split()) == 23
    assert outs.split()[0] == "dlocked" and outs.split()[29] == "dd0" and outs.split()[-1] == "dr0"

    swapped = "VL_DATA(,readout,13,0)\nVL_DATA(,out,29,0)\n"
    outs = re.findall(r"\[([^\]]*)\]", coldstart.cosim_line(inputs, swapped))[1].split()
    assert outs[0] == "dt5" and outs[14] == "dlocked"


@pytest.mark.parametrize("outputs", [
    "VL_DATA(64,out,43,0)\n",
    "VL_DATA(,out,29,0)\n",
    "VL_DATA(,out,29,0)\nVL_DATA(,readout,13,1)\n",
    "VL_DATA(,out,29,0)\nreadout 13 0\n",
    "",
])
def test_cosim_line_refuses_a_wrong_port_list(outputs):
    with pytest.raises(coldstart.ColdStartError):
        coldstart.cosim_line("VL_DATA(,in,22,0)\n", outputs)


def test_cosim_line_refuses_a_wrong_input_width():
    with pytest.raises(coldstart.ColdStartError):
        coldstart.cosim_line("VL_DATA(,in,24,0)\n", "VL_DATA(,out,29,0)\nVL_DATA(,readout,13,0)\n")


# Band table

def test_band_table_fills_the_bands_from_the_period_law():
    print("filling 28 bands from 4 on a straight period law")
    table, note = coldstart.band_table(synthetic_model())
    assert sorted(table) == list(range(32)) and "period" in note
    for band in (1, 5, 17, 30):
        expected = band_curve(band)["points"]
        assert np.allclose(table[band], expected, rtol=1e-9), band
    assert table[0][1] > 2.5 * table[31][1]


def test_band_table_keeps_every_given_band():
    model = synthetic_model(bands=range(32))
    model["bands"][7] = band_curve(3)
    table, note = coldstart.band_table(model)
    assert np.allclose(table[7], band_curve(3)["points"]) and "own" in note


@pytest.mark.parametrize("bands", [(), (4, 9)])
def test_band_table_refuses_too_few_bands(bands):
    with pytest.raises(coldstart.ColdStartError):
        coldstart.band_table(synthetic_model(bands=bands))


def test_pump_values_read_the_code_table():
    model = synthetic_model()
    model["pump"]["down"] = 0.9 * model["pump"]["up"]
    values, _ = coldstart.pump_values(model, 15)
    assert values["i00"] == pytest.approx(2.79e-6) and values["i10"] == pytest.approx(2.79e-6 * 1.2 ** 10)
    assert values["down"] == pytest.approx(0.9) and values["acquire"] == pytest.approx(0.1)
    assert values["charge0"] == pytest.approx(0.0, abs=1e-24) and values["charge1"] == pytest.approx(0.0, abs=1e-12)


def test_deck_refuses_a_model_without_trim():
    model = synthetic_model()
    model["trim_range"] = None
    with pytest.raises(coldstart.ColdStartError):
        coldstart.write_deck(model, 15, "Actrl [a] [b] control")


# State log

def state_vectors(runs, ending="locked", extra=0.0):
    """Vectors of a run whose state holds each (code, cycles) in turn from the first logic clock."""
    release = coldstart.FIRST_EDGE + coldstart.RELEASE_CYCLES * TREF
    first = coldstart.FIRST_EDGE + 3 * TREF + coldstart.CLOCK_AT
    edges, codes, time = [0.0], [0], first
    for code, cycles in runs:
        edges.append(time)
        codes.append(code)
        time += cycles * TREF
    end = time + extra
    flagged = edges[-1]
    times = np.sort(np.concatenate([np.linspace(0, end, 4001), np.array(edges[1:]) + 2e-12]))
    state = np.array(codes)[np.searchsorted(edges, times, side="right") - 1]
    vectors = {"time": times}
    for bit in range(4):
        vectors[f"v(r{bit})"] = VDD * ((state >> bit) & 1)
    flag = (times >= flagged) * VDD
    vectors["v(locked)"] = flag if ending == "locked" else 0 * times
    vectors["v(calfail)"] = flag if ending == "calfail" else 0 * times
    for name in ["vctrl"] + [f"{kind}{bit}" for kind, width in (("b", 5), ("p", 4), ("d", 5), ("t", 6))
                             for bit in range(width)]:
        vectors[f"v({name})"] = 0.0 * times
    vectors["v(b4)"] = VDD + 0 * times
    vectors["v(t0)"] = VDD + 0 * times
    return vectors, release, end


def test_outcome_counts_each_state():
    print("reading a known state log: BIAS 32, FORCE 17, BAND 112, GAIN 74, ACQ 40, then LOCKED")
    runs = [(1, 32), (2, 17), (3, 112), (4, 74), (5, 40), (6, 2), (7, 45), (8, 250), (9, 16), (10, 5)]
    vectors, release, end = state_vectors(runs)
    found = coldstart.outcome(vectors, release, end + 100 * TREF, {"vdd": VDD, "fref": FREF})
    assert found["ending"] == "LOCKED"
    assert found["runs"][:9] == [(coldstart.STATES[code], cycles) for code, cycles in runs[:9]]
    expected = sum(cycles for _, cycles in runs[:9]) + 0.5 + coldstart.CLOCK_AT / TREF
    assert found["cycles"] == pytest.approx(expected, abs=0.01)
    assert found["time"] == pytest.approx(expected * TREF, rel=1e-4)
    assert found["codes"]["band"] == 16 and found["codes"]["trim"] == 1


def test_outcome_reports_cal_fail():
    vectors, release, when = state_vectors([(1, 32), (2, 17), (3, 60), (12, 3)], ending="calfail", extra=0.6 * TREF)
    found = coldstart.outcome(vectors, release, when + 10 * TREF, {"vdd": VDD, "fref": FREF})
    assert found["ending"] == "CAL_FAIL" and found["runs"][-1] == ("FAIL", 3)
    figures = coldstart.figures_of({8: found})
    assert figures["coldstart_n8_locked"] == 0 and "coldstart_us" not in figures


def test_outcome_fails_a_run_that_never_locks():
    print("a run that stays in ACQ to its budget must fail, naming ACQ")
    vectors, release, end = state_vectors([(1, 32), (2, 17), (5, 300)], ending="none")
    with pytest.raises(coldstart.ColdStartError, match="stopped in ACQ"):
        coldstart.outcome(vectors, release, end, {"vdd": VDD, "fref": FREF})


@pytest.mark.parametrize("missing", ["v(locked)", "v(r2)", "time"])
def test_outcome_fails_without_a_vector(missing):
    vectors, release, end = state_vectors([(1, 32), (10, 5)])
    del vectors[missing]
    with pytest.raises(coldstart.ColdStartError):
        coldstart.outcome(vectors, release, end, {"vdd": VDD, "fref": FREF})


@pytest.mark.parametrize("order", [(8, 15), (15, 8)])
def test_figures_take_the_slower_divide(order):
    times = dict(zip(order, (1.2e-6, 2.4e-6)))
    results = {n: {"ending": "LOCKED", "time": time, "cycles": time * FREF,
                   "codes": {"band": 1, "pdac": 2, "sdly": 3, "trim": 4}} for n, time in times.items()}
    figures = coldstart.figures_of(results)
    assert figures["coldstart_us"] == pytest.approx(2.4)
    assert figures["coldstart_n8_locked"] == figures["coldstart_n15_locked"] == 1
    assert figures[f"coldstart_n{order[1]}_us"] == pytest.approx(2.4)


# Whole runs

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if not TOOLS:
        pytest.skip("ngspice, Verilator or OpenVAF is not installed")
    folder = tmp_path_factory.mktemp("coldstart")
    coldstart.build(folder)
    return folder


def test_run_that_cannot_calibrate_fails(built):
    print("running a ring a third as fast as the target, which band search cannot reach")
    model = synthetic_model(scale=0.3)
    vectors, release, stop, _ = coldstart.simulate(model, 15, built, budget=900)
    found = coldstart.outcome(vectors, release, stop, model)
    assert found["ending"] == "CAL_FAIL"
    figures = coldstart.figures_of({15: found})
    assert figures["coldstart_n15_locked"] == 0 and "coldstart_us" not in figures


def test_run_out_of_budget_fails_with_its_state(built):
    print("running a healthy model with a 150-cycle budget, which ends in band search")
    model = synthetic_model()
    vectors, release, stop, _ = coldstart.simulate(model, 15, built, budget=150)
    with pytest.raises(coldstart.ColdStartError, match="stopped in BAND"):
        coldstart.outcome(vectors, release, stop, model)


# Detector settings

def test_detector_settings_read_the_bench_figures():
    print("reading SDLY's range, SLIP's window, the GCAL ratio and the mux skew at N = 15")
    figures = {"ipd_n15_sdly_lo_ps": 6.0, "ipd_n15_sdly_hi_ps": 52.5, "ipd_slip_w_pos_ps": 17.5,
               "ipd_slip_w_neg_ps": -13.0, "cp_gcal_icp_ratio": 0.3, "ring_n15_mux_skew_rise_ps": -5.8,
               "ipd_n15_early_on_sampler_ps": 34.0, "ring_n15_mux_ref_rise_ps": 25.7,
               "ipd_n8_sdly_lo_ps": 9.0, "ipd_n8_sdly_hi_ps": 40.0, "ipd_n8_early_on_sampler_ps": float("nan")}
    found = coldstart.detector_settings(figures, 15)
    assert found["sdly_base"] == pytest.approx(-28.0e-12) and found["sdly_lsb"] == pytest.approx(1.5e-12)
    assert found["slip_window_pos"] == pytest.approx(17.5e-12) and found["slip_window_neg"] == pytest.approx(13e-12)
    assert found["gcal_ratio"] == pytest.approx(0.3) and found["mux_skew"] == pytest.approx(5.8e-12)
    assert found["mux_ref"] == pytest.approx(25.7e-12)
    model = coldstart.with_settings(synthetic_model(), figures)
    assert coldstart.setting(model, "sdly_base", 8) == pytest.approx(-25.0e-12)
    assert coldstart.setting(model, "mux_skew", 8) == coldstart.DEFAULTS["mux_skew"]
    assert "N = 15" in model["coldstart"][8]["note"] and "note" not in found


@pytest.mark.parametrize("figures", [
    {"ipd_n15_sdly_lo_ps": 6.0},
    {"ipd_n15_sdly_lo_ps": 6.0, "ipd_n15_sdly_hi_ps": 52.5},
    {"ipd_n15_sdly_lo_ps": float("nan"), "ipd_n15_sdly_hi_ps": 52.5, "ipd_n15_early_on_sampler_ps": 34.0},
    {"ring_n15_mux_ref_rise_ps": -3.0},
    {"ipd_n15_sdly_lo_ps": 52.5, "ipd_n15_sdly_hi_ps": 6.0, "ipd_n15_early_on_sampler_ps": 34.0},
    {"cp_gcal_icp_ratio": 1.5},
    {"ipd_slip_w_pos_ps": 0.0},
])
def test_detector_settings_refuse_a_wrong_figure(figures):
    with pytest.raises(coldstart.ColdStartError):
        coldstart.detector_settings(figures, 15)


def test_band_table_takes_the_lock_runs_curve():
    model = synthetic_model()
    local = band_curve(14)
    model["bands"][10]["local"] = {15: local}
    table, note = coldstart.band_table(model, 15)
    assert np.allclose(table[10], local["points"]) and "lock run" in note
    table, _ = coldstart.band_table(model, 8)
    assert np.allclose(table[10], band_curve(10)["points"])


# Plant alone

def plant_run(folder, frequency, inject, sdly, name, window=100.1e-9):
    """Run the ring module with fixed inputs: bias up, FORCE from 80 to 100 ns, counting from 110 ns."""
    params = {f"{kind}{band:02d}": frequency * ratio for band in range(32)
              for kind, ratio in (("lo", 0.56), ("pr", 1.0), ("hi", 1.17))}
    params |= {"vlo": 0.2, "vpr": 0.325, "vhi": 0.45, "fref": FREF, "vnominal": VDD, "mux": 0.103,
               "divflop": 30.0, "refd": 31.5, "trimlo": -38.0, "trimhi": 36.5, "sdlybase": 5.8,
               "sdlylsb": 1.2, "windowpos": 19.0, "windowneg": 19.0, "biastau": 20e-9}
    codes = " ".join("hi" if (sdly >> bit) & 1 else "lo" for bit in range(4, -1, -1))
    start = 110e-9
    stop = start + window + 40e-9
    lines = [
        "plant check",
        f"VHI hi 0 {VDD}", "VLO lo 0 0", "VC vctrl 0 0.325", f"VBIAS biasen 0 {VDD}",
        f"VF force 0 PWL(0 0 80n 0 80.005n {VDD} 100n {VDD} 100.005n 0)",
        f"VCNT cnten 0 PWL(0 0 {start} 0 {start + 5e-12} {VDD} {start + window} {VDD} {start + window + 5e-12} 0)",
        f"VINJ inj 0 {inject * VDD}",
        f"VS samp 0 PULSE(0 {VDD} {1e-9 - 40e-12} 5p 5p 30p {TREF})",
        f"VR rst 0 PULSE(0 {VDD} {1e-9 + 5e-12} 5p 5p 30p {TREF})",
        "Nring 0 lo lo lo lo lo hi hi hi hi lo lo lo lo lo " + codes
        + " vctrl biasen force cnten inj samp rst err early slip q3 q2 q1 q0 carry run lo ringmodel",
    ]
    lines += coldstart.model_card("ringmodel", "coldring", params)
    lines += [".options method=trap reltol=1e-4 abstol=1e-15 vntol=1e-6", ".control", "pre_osdi coldring.osdi",
              f"tran 1p {stop} 0 20p uic", "set filetype=binary", f"write {name}.raw", "quit", ".endc", ".end"]
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, check=True, capture_output=True, text=True)
    return coldstart.spice.read_raw(folder / f"{name}.raw")


def held(vectors, name, cycles):
    """A held detector value 1 ns after each of the given REF edges."""
    times = vectors["time"]
    return np.array([np.interp(1e-9 + cycle * TREF + 1e-9, times, vectors[f"v({name})"]) for cycle in cycles])


@pytest.fixture(scope="module")
def plant(tmp_path_factory):
    if not TOOLS:
        pytest.skip("ngspice, Verilator or OpenVAF is not installed")
    folder = tmp_path_factory.mktemp("plant")
    coldstart.compile_models(folder)
    return folder


def test_plant_counts_ring_cycles(plant):
    print("counting a 4.5 GHz ring for 100.1 ns: 450 counts, 28 CARRY rises and Q = 2")
    vectors = plant_run(plant, 4.5e9, 0, 0, "count")
    carry = vectors["v(carry)"] > VDD / 2
    rises = int(np.count_nonzero(carry[1:] & ~carry[:-1]))
    q = sum(int(vectors[f"v(q{bit})"][-1] > VDD / 2) << bit for bit in range(4))
    assert (rises, q) == (28, 2)
    assert 16 * rises + q == 450


def test_plant_slow_ring_slips_late(plant):
    print("a ring 4 % slow for N = 15 without injection: DIV falls 133 ps later each cycle")
    vectors = plant_run(plant, 4.5e9, 0, 0, "slow", window=10e-9)
    errors = held(vectors, "err", range(36, 40))
    steps = np.diff(errors)
    assert np.allclose(steps, TREF * (15 * FREF / 4.5e9 - 1) * 1e12, rtol=0.01)
    assert np.all(held(vectors, "slip", range(36, 40)) > 0.9 * VDD)


@pytest.mark.parametrize("sdly, early", [(0, 1), (31, 0)])
def test_plant_early_follows_the_sampler(plant, sdly, early):
    print(f"injected ring at 4.6875 GHz, SDLY {sdly}: the sampler fires "
          f"{'before' if early else 'after'} the 22 ps mux edge")
    vectors = plant_run(plant, 4.6875e9, 1, sdly, f"early{sdly}", window=10e-9)
    assert np.all(np.abs(held(vectors, "err", range(36, 40)) + 1.5) < 0.1)
    assert np.all(held(vectors, "slip", range(36, 40)) < 0.1 * VDD)
    assert np.all((held(vectors, "early", range(36, 40)) > VDD / 2) == bool(early))


def test_healthy_model_locks_through_every_state(built):
    print("running the synthetic model at N = 15 to LOCKED")
    model = synthetic_model()
    vectors, release, stop, _ = coldstart.simulate(model, 15, built)
    found = coldstart.outcome(vectors, release, stop, model)
    print(found["runs"], found["codes"])
    assert found["ending"] == "LOCKED"
    order = [name for name, _ in found["runs"]]
    assert order[:9] == ["BIAS", "FORCE", "BAND", "GAIN", "ACQ", "INJECT", "SDLY", "TRIM", "LOCK"]
    assert dict(found["runs"])["BIAS"] == 32 and dict(found["runs"])["FORCE"] == 17
    assert found["codes"]["band"] == 10
    figures = coldstart.figures_of({15: found})
    assert figures["coldstart_us"] == pytest.approx(found["time"] * 1e6)


def pump_run(folder, error_ps, name, gcal_up=0.0, acq=0.0):
    """The filter's charge over C1 + C2 (V) gained in ten REF cycles after a 5 ns preset, at PDAC 5 (10 uA)."""
    params = {f"i{code:02d}": 10e-6 if code == 5 else 1e-6 for code in range(16)}
    params |= {"down": 0.8, "acquire": 0.1, "calibrate": 0.275, "charge0": 0.0, "charge1": 0.0, "fref": FREF,
               "width": 400e-12, "limit": 3000.0, "c1": 250e-15, "c2": 25e-15, "r1": 150e3, "ron": 2e3,
               "vpre": 0.325, "vnominal": VDD}
    lines = [
        "pump check",
        f"VHI hi 0 {VDD}", "VLO lo 0 0", f"VE err 0 {error_ps}", f"VACQ acq 0 {acq * VDD}",
        f"VP preset 0 PWL(0 {VDD} 5n {VDD} 5.005n 0)",
        f"VG gup 0 PWL(0 0 {5e-9 + TREF} 0 {5e-9 + TREF + 5e-12} {gcal_up * VDD} "
        f"{5e-9 + 3 * TREF} {gcal_up * VDD} {5e-9 + 3 * TREF + 5e-12} 0)",
        f"VW pw 0 PULSE(0 {VDD} {6e-9} 5p 5p 395p {TREF})",
        "Npump 0 vctrl zero err pw lo hi lo hi acq preset hi gup lo hi pumpmodel",
    ]
    lines += coldstart.model_card("pumpmodel", "coldpump", params)
    lines += [".options method=trap reltol=1e-4 abstol=1e-15 vntol=1e-6", ".control", "pre_osdi coldpump.osdi",
              f"tran 1p {5e-9 + 10 * TREF} 0 20p uic", "set filetype=binary", f"write {name}.raw", "quit",
              ".endc", ".end"]
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, check=True, capture_output=True, text=True)
    vectors = coldstart.spice.read_raw(folder / f"{name}.raw")

    # Take the charge on both plates, which R1 only moves between them
    level = (25e-15 * vectors["v(vctrl)"] + 250e-15 * vectors["v(zero)"]) / 275e-15
    return level[-1] - np.interp(5.5e-9, vectors["time"], level)


@pytest.mark.parametrize("error_ps, rise_mv", [(20.0, 7.27), (-20.0, -5.82)])
def test_pump_charges_in_proportion_to_the_error(plant, error_ps, rise_mv):
    print(f"ten pump windows at {error_ps:+g} ps and 10 uA into 275 fF")
    assert pump_run(plant, error_ps, f"pump{error_ps:+.0f}") * 1e3 == pytest.approx(rise_mv, rel=0.02)


def test_pump_calibration_current_for_two_periods(plant):
    print("GCALUP for two REF periods at 0.275 of 10 uA into 275 fF: 64 mV")
    assert pump_run(plant, 0.0, "gcal", gcal_up=1.0) * 1e3 == pytest.approx(64.0, rel=0.02)


def test_pump_acquires_at_a_tenth(plant):
    print("ten pump windows at +20 ps in ACQ, I_acq a tenth of I_cp")
    assert pump_run(plant, 20.0, "acq", acq=1.0) * 1e3 == pytest.approx(0.727, rel=0.05)


def test_jitter_source_draws_the_decision_sigma():
    print("a 1.5 ps decision jitter over 4000 REF cycles, seeded")
    text = coldstart.jitter_source(1.5e-12, 15, TREF, 4000)
    values = np.array([float(point.split()[3].rstrip(")")) for point in re.findall(r"^\+ (.*)$", text, re.M)])
    times = np.array([float(point.split()[0]) for point in re.findall(r"^\+ (.*)$", text, re.M)])
    assert values.size == 4008 and np.std(values) == pytest.approx(1.5, rel=0.05)
    assert np.all(np.diff(times) > 0) and times[0] > 0
    assert text == coldstart.jitter_source(1.5e-12, 15, TREF, 4000)
    assert coldstart.jitter_source(0.0, 15, TREF, 10) == "VJIT jit 0 0"


def test_decision_sigma_adds_the_ring_cycles():
    print("REF 0.32 ps and 15 ring cycles of 0.24 ps: 1.0 ps")
    found = coldstart.detector_settings({"noise_n15_sigma_c_fs": 243.0, "noise_n15_sigma_ref_fs": 321.0}, 15)
    assert found["decision_sigma"] == pytest.approx(np.sqrt(0.321 ** 2 + 15 * 0.243 ** 2) * 1e-12, rel=1e-6)
    with pytest.raises(coldstart.ColdStartError):
        coldstart.detector_settings({"noise_n15_sigma_c_fs": 243.0}, 15)


def test_one_divide_that_fails_leaves_no_cold_start_figure():
    locked = {"ending": "LOCKED", "time": 1.9e-6, "cycles": 600.0, "codes": {"band": 1, "pdac": 2, "sdly": 3, "trim": 4}}
    failed = {"ending": "CAL_FAIL", "time": 2.5e-6, "cycles": 790.0, "codes": {}}
    for results in ({8: locked, 15: failed}, {8: failed, 15: locked}):
        figures = coldstart.figures_of(results)
        assert "coldstart_us" not in figures
        assert sorted(figures[f"coldstart_n{n}_locked"] for n in (8, 15)) == [0.0, 1.0]
