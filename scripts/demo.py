"""The main job: the whole converter at the typical corner converts the six DC inputs."""
import glob
import os
import re
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "python"))
from paced_ladder import runlog  # noqa: E402

OUT = os.path.join(ROOT, "build", "demo")
CMD = ["signoff", "sim", "signoff/paced_ladder.toml", "dc", "--corner", "tt", "--at", "fclk=28e6",
       "--samples", "0", "--out", OUT]
INPUTS = [-0.90, -0.54, -0.18, 0.18, 0.54, 0.90]
# the row whose conditions this run meets in full: the dc bench at tt and 28 MHz (dc_line and
# model_agrees hold at every corner, fast_3msps at 42 MHz: signoff sim judges them on this run's figures
# too, but a run at one corner and 28 MHz says nothing of them)
ROWS = ["dc_line_typical"]
# the block decks of benches/model/params.py, in the order it runs them
BLOCKS = ["array", "string", "comp", "kick", "noise", "sampler"]
POLL_S = 20

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def deck_stop_time(deck):
    """The .tran stop time of the converter deck, from its own .param lines (28 MHz)."""
    env = {}

    def value(expr):
        expr = expr.strip().strip("{}")
        expr = re.sub(r"\b(\d+(?:\.\d*)?(?:e-?\d+)?)(meg|[fpnumkg])\b", lambda m: f"({m.group(1)}*{SI[m.group(2)]})",
                      expr, flags=re.I)
        return eval(expr, {"__builtins__": {}, "ceil": __import__("math").ceil}, env)  # noqa: S307

    with open(deck) as fh:
        for line in fh:
            m = re.match(r"^\.param\s+(\w+)\s*=\s*(.+)$", line.strip())
            if m:
                env[m.group(1)] = value(m.group(2))
            m = re.match(r"^\.tran\s+\S+\s+(\{[^}]*\}|\S+)", line.strip())
            if m:
                return value(m.group(1))
    raise SystemExit(f"demo: no .tran line in {deck}")


def simulated(log):
    """The last time point that ngspice reported in a batch log, or None."""
    try:
        with open(log, "rb") as fh:
            fh.seek(max(0, os.path.getsize(log) - 400))
            tail = fh.read().decode(errors="replace")
    except OSError:
        return None
    t = re.findall(r"Reference value\s*:\s*(\S+)", tail)
    return float(t[-1]) if t else None


def progress(run_dir, t_stop, started):
    mins = (time.time() - started) / 60
    done = [b for b in BLOCKS if os.path.exists(os.path.join(run_dir, f"{b}.log"))]
    if not os.path.isdir(run_dir):
        return f"[{mins:4.1f} min] signoff extracts the drawn array and writes the netlists"
    if os.path.exists(os.path.join(run_dir, "model_codes.txt")) or os.path.exists(os.path.join(run_dir, "dc_inputs.txt")):
        return f"[{mins:4.1f} min] the real-number model converts the six inputs"
    if done:
        past = f"{', '.join(done[:-1])} done; " if len(done) > 1 else ""
        return (f"[{mins:4.1f} min] block decks for the model's parameters ({len(done)} of {len(BLOCKS)}): "
                f"{past}{done[-1]} running")
    t = simulated(os.path.join(run_dir, "dc.log"))
    if t is None:
        return f"[{mins:4.1f} min] the transistor deck starts (operating point)"
    return (f"[{mins:4.1f} min] the transistor deck: {t * 1e6:.2f} of {t_stop * 1e6:.2f} us simulated "
            f"({100 * t / t_stop:.0f} %)")


def main():
    t_stop = deck_stop_time(os.path.join(ROOT, "benches", "dc.sp"))
    print(f"""make demo: the whole paced-ladder converter at the typical corner (tt, 1.2 V, 27 C), 28 MHz
  1. the transistor core (the drawn array's extraction, the other blocks' netlists) with its controller in
     Icarus through ngspice's d_cosim: the start-up offset calibration (45 cycles), then the six DC
     inputs -0.90 .. +0.90 V, one a frame; {t_stop * 1e6:.2f} us simulated;
  2. the block decks of the typical corner (array, string, comparator, kick, noise, sampler), which give
     the real-number model its parameters;
  3. the model converts the same six inputs.
About 12 minutes of one core (the transistor deck about 6, the block decks about 5).
Command: {' '.join(CMD)}
Its full output goes to build/demo.log; progress every {POLL_S} s:""", flush=True)
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    run_dir = os.path.join(OUT, "spec", "dc", "tt_fclk_28000000.0")
    started = time.time()
    with open(os.path.join(ROOT, "build", "demo.log"), "w") as log:
        proc = subprocess.Popen(CMD, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        last = None
        while proc.poll() is None:
            time.sleep(POLL_S if last else 2)
            line = progress(run_dir, t_stop, started)
            if line != last or (time.time() - started) % 60 < POLL_S:
                print(line, flush=True)
            last = line
    with open(os.path.join(ROOT, "build", "demo.log")) as fh:
        out = fh.read()
    if proc.returncode != 0:
        print(out[-3000:])
        print(f"demo: signoff sim exited {proc.returncode} (build/demo.log)")
        return 1
    figs = runlog.figures(os.path.join(run_dir, "command.log"))
    need = ["cycles", "trim_code", "inl_lsb", "gain_error_pct", "offset_error_lsb", "gap_lsb"]
    need += [f"code{i}" for i in range(1, 7)] + [f"model_code{i}" for i in range(1, 7)]
    missing = [n for n in need if n not in figs]
    if missing:
        print(f"demo: the dc bench printed no {', '.join(missing)} (see {run_dir}/command.log)")
        return 1
    print(f"\nDone in {(time.time() - started) / 60:.1f} minutes. Calibration: {figs['cycles']:.0f} cycles, "
          f"trim code {figs['trim_code']:.0f}.")
    print("  input (V)   code, transistors   code, model")
    for i, v in enumerate(INPUTS, 1):
        print(f"  {v:+9.2f}   {figs[f'code{i}']:17.0f}   {figs[f'model_code{i}']:11.0f}")
    print(f"Transistors: largest distance from the best-fit line {figs['inl_lsb']:.2f} LSB, gain error "
          f"{figs['gain_error_pct']:.2f} %, offset error {figs['offset_error_lsb']:.2f} LSB. The model against "
          f"the transistors: {figs['gap_lsb']:.0f} LSB at most (row model_agrees asks at most 1 at every corner; "
          f"this run is tt alone).")
    # signoff's own verdict on the row whose conditions this run met; its other row lines are left out
    lines = [ln for ln in out.splitlines() if re.match(rf"row ({'|'.join(ROWS)}),", ln)]
    if len(lines) != len(ROWS):
        print(f"demo: signoff printed {len(lines)} of the rows {', '.join(ROWS)} (build/demo.log)")
        return 1
    print("signoff sim's verdict on the row whose conditions this run met (a sign-off runs every corner):")
    for ln in lines:
        print(f"  {ln}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
