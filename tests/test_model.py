"""The real-number model pl_model with pl_ctrl (benches/model/tb_conv.sv) against the ideal transfer."""

import math
import os
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
IDEAL = os.path.join(ROOT, "tests", "cases", "model_ideal.par")
SOURCES = ["rtl/pl_strdec.sv", "rtl/pl_offcal.sv", "rtl/pl_ctrl.sv", "rtl/pl_model.sv", "benches/model/tb_conv.sv"]
LSB = 2.0 / 1024.0


def ideal_code(v):
    return min(1023, max(0, math.floor(v / LSB) + 512))


def dc_inputs():
    """60 inputs spread over +-0.99 V, and 24 a tenth of a step either side of 12 transitions
    (among them 511/512 at zero, 0/1, 1022/1023 and the string's wrap at 63/64, 447/448)."""
    spread = [-0.99 + 1.98 * i / 59 for i in range(60)]
    near = []
    for k in (0, 1, -1, 64, -64, -65, 37, -200, 255, -511, 511, 300):
        for d in (-0.1, 0.1):
            near.append((k + d) * LSB)
    return spread + near


@pytest.fixture(scope="module")
def conv(tmp_path_factory):
    """tb_conv built into a temporary folder; returns a function that runs it."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH: the model test cannot run")
    build = tmp_path_factory.mktemp("tb_conv")
    vvp_file = build / "tb_conv.vvp"
    res = subprocess.run(["iverilog", "-g2012", "-s", "tb_conv", "-o", str(vvp_file)] + SOURCES,
                         cwd=ROOT, capture_output=True, text=True)
    assert res.returncode == 0, f"iverilog failed:\n{res.stderr}"

    def run(par, args, out):
        res = subprocess.run(["vvp", "-n", str(vvp_file), f"+par={par}", f"+out={out}"] + args,
                             cwd=ROOT, capture_output=True, text=True)
        return res

    return run


def read_codes(path):
    header, rows = {}, []
    with open(path) as f:
        for line in f:
            if line.startswith("#"):
                parts = line[1:].split()
                if len(parts) == 2 and parts[0] in ("cal_cycles", "trim"):
                    header[parts[0]] = int(parts[1])
                continue
            code, vd, dv = line.split()
            rows.append((int(code), float(vd), float(dv)))
    return header, rows


def convert_dc(conv, tmp_path, par, inputs):
    dc = tmp_path / "dc.txt"
    dc.write_text("".join(f"{v!r}\n" for v in inputs))
    out = tmp_path / "codes.txt"
    res = conv(par, [f"+dc={dc}"], out)
    assert res.returncode == 0, f"tb_conv failed:\n{res.stdout}\n{res.stderr}"
    header, rows = read_codes(out)
    assert len(rows) == len(inputs), "one code an input"
    for (code, vd, dv), v in zip(rows, inputs):
        assert vd == pytest.approx(v, abs=1e-12) and dv == 0.0
    return header, [r[0] for r in rows]


def mismatches(inputs, codes):
    return [(v, c, ideal_code(v)) for v, c in zip(inputs, codes) if c != ideal_code(v)]


def test_ideal_dc_codes(conv, tmp_path):
    inputs = dc_inputs()
    header, codes = convert_dc(conv, tmp_path, IDEAL, inputs)
    assert header.get("cal_cycles") is not None and header["cal_cycles"] <= 96
    assert header.get("trim") == 16, "no offset: calibration keeps the mid trim code"
    bad = mismatches(inputs, codes)
    assert not bad, f"{len(bad)} codes off the ideal transfer (v, code, ideal): {bad[:8]}"


def test_ideal_tone_codes(conv, tmp_path):
    """A short coherent tone: every code is the ideal code of the written sampled input."""
    out = tmp_path / "tone.txt"
    res = conv(IDEAL, ["+tone_amp=0.891", "+tone_cycles=29", "+n=64", "+tone_phase=0.3"], out)
    assert res.returncode == 0, f"tb_conv failed:\n{res.stdout}\n{res.stderr}"
    _, rows = read_codes(out)
    assert len(rows) == 64
    fin = 28e6 / 14 * 29 / 64
    assert max(abs(r[2]) for r in rows) == pytest.approx(0.891 * 2 * math.pi * fin, rel=1e-2)
    bad = [(vd, c) for c, vd, _ in rows if c != ideal_code(vd)]
    assert not bad, f"{len(bad)} tone codes off the ideal transfer: {bad[:8]}"


def edited_par(tmp_path, name, edit):
    lines = open(IDEAL).read().splitlines()
    path = tmp_path / name
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def test_wrong_parameters_fail(conv, tmp_path):
    """The ideal check catches a halved MSB charge (cb 3 of both sides) and strings that run backwards
    (signs swapped). The sampling state has bit 9 set, so the MSB's plates move only for codes below
    512: cb 3 shows at negative inputs (-0.5 V loses half of its 256 LSB), not at +0.5 V."""
    inputs = [v + 0.5 * LSB for v in (0.5, -0.5, 0.25, 0.75, -0.8, 0.1, -0.05, 0.02)]   # step centres
    _, codes = convert_dc(conv, tmp_path, IDEAL, inputs)
    assert not mismatches(inputs, codes), "the ideal parameters must pass on these inputs"

    def halve_cb3(lines):
        out = []
        for ln in lines:
            f = ln.split()
            if f[:2] in (["cb_p", "3"], ["cb_n", "3"]):
                ln = f"{f[0]} 3 {float(f[2]) / 2!r}"
            out.append(ln)
        return out

    def swap_strings(lines):
        out = []
        for ln in lines:
            f = ln.split()
            if f and f[0] == "tap_p":
                f[0] = "tap_n"
            elif f and f[0] == "tap_n":
                f[0] = "tap_p"
            out.append(" ".join(f))
        return out

    _, codes = convert_dc(conv, tmp_path, edited_par(tmp_path, "cb3_half.par", halve_cb3), inputs)
    bad = mismatches(inputs, codes)
    assert bad, "a halved MSB charge passed the ideal check"
    assert abs(codes[1] - ideal_code(-0.5)) >= 32, f"-0.5 V gave {codes[1]} with cb 3 halved"

    _, codes = convert_dc(conv, tmp_path, edited_par(tmp_path, "swapped.par", swap_strings), inputs)
    bad = mismatches(inputs, codes)
    assert len(bad) >= len(inputs) // 2, f"strings run backwards passed the ideal check: {codes}"
    assert max(abs(c - i) for _, c, i in bad) >= 32


@pytest.mark.parametrize("case", ["missing key", "unparsed line", "unknown key", "no file"])
def test_bad_parameter_file_is_fatal(conv, tmp_path, case):
    if case == "missing key":
        par = edited_par(tmp_path, "p.par", lambda ls: [ln for ln in ls if not ln.startswith("kh ")])
    elif case == "unparsed line":
        par = edited_par(tmp_path, "p.par", lambda ls: ls + ["tdec 0 2ns"])
    elif case == "unknown key":
        par = edited_par(tmp_path, "p.par", lambda ls: ls + ["vref_b 0 1.0"])
    else:
        par = tmp_path / "absent.par"
    dc = tmp_path / "dc.txt"
    dc.write_text("0.1\n")
    res = conv(par, [f"+dc={dc}"], tmp_path / "codes.txt")
    assert res.returncode != 0, f"{case}: the model ran on a bad parameter file"
    assert "pl_model" in res.stdout + res.stderr


def reference_with_memory(inputs, kd, kw0=0.0, kw=0.0, prev=0):
    """The ideal SAR whose trip point is kd higher after a decision of 1 and kw0 + kw (T - 512) / 512
    higher with the trial word T on the DAC: decision = (v - (T - 512) LSB - kd d_prev - kw0
    - kw (T - 512) / 512 > 0), d_prev the comparator's last decision, also across frames (calibration
    ends on a 0: trim bit 0's trial)."""
    codes = []
    for v in inputs:
        code = 0
        for bit in range(9, -1, -1):
            trial = code | (1 << bit)
            d = v - (trial - 512) * LSB - kd * prev - kw0 - kw * (trial - 512) / 512 > 0
            if d:
                code = trial
            prev = int(d)
        codes.append(code)
    return codes


def test_comparator_memory_and_common_mode(conv, tmp_path):
    """kd (the trip point's shift after a decision of 1) acts through the latch's last decision: the
    codes follow a SAR whose comparator repeats its decision, and differ from the ideal ones. kcm
    (the trip point per volt of the plates' common mode) changes nothing with ideal parameters, where
    both plates stay at 0.5 V on either side of every step."""
    kd = 0.8e-3          # 0.41 LSB: below the half step's 1 mV, so calibration still keeps trim 16
    inputs = [(k + f) * LSB for k in (-300, -64, -3, 0, 2, 37, 200, 447) for f in (0.05, 0.2, 0.35, 0.6, 0.95)]

    def with_keys(kd_v, kcm_v, kw0_v=0.0, kw_v=0.0):
        def edit(lines):
            new = {"kd": kd_v, "kcm": kcm_v, "kw0": kw0_v, "kw": kw_v}
            out = []
            for ln in lines:
                f = ln.split()
                if f[:2] and f[0] in new and f[1] == "0":
                    ln = f"{f[0]} 0 {new[f[0]]!r}"
                out.append(ln)
            return out
        return edit

    header, codes = convert_dc(conv, tmp_path, edited_par(tmp_path, "kd.par", with_keys(kd, 0.0)), inputs)
    assert header.get("trim") == 16
    assert codes == reference_with_memory(inputs, kd), "kd does not act as the previous decision's shift"
    assert mismatches(inputs, codes), "kd = 0.41 LSB left every code ideal: the memory term is not applied"

    header, codes = convert_dc(conv, tmp_path, edited_par(tmp_path, "kcm.par", with_keys(0.0, 10.0)), inputs)
    assert header.get("trim") == 16
    assert not mismatches(inputs, codes), "kcm moved a code although the ideal plates stay at 0.5 V"

    # the kick's return on the floating plates: kw0 + kw (W - 512) / 512 with the trial word W, not in
    # calibration (the plates held on vmid): there kw0 = 1.5 mV would lift the trip point of trim 16
    # with half (-1 mV) above zero and clear trim bit 4
    kw0, kw = 1.5e-3, 1.5e-3
    header, codes = convert_dc(conv, tmp_path, edited_par(tmp_path, "kw.par", with_keys(0.0, 0.0, kw0, kw)),
                               inputs)
    assert header.get("trim") == 16, "the floating plates' term acted in calibration"
    assert codes == reference_with_memory(inputs, 0.0, kw0, kw), "kw0, kw do not act with the word"
    assert mismatches(inputs, codes), "kw0, kw left every code ideal: the word's term is not applied"
