#!/usr/bin/env python3
"""Logic bench: lade_cal calibrating the channel model, case by case, each case judged."""

import os
import random
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "logic"
BUILDS = ROOT / "build" / "model"

CODE_STEP_MV = 0.851
CODE_CENTRE = 31.5
CLOCK_MS = 250e-6
SETTLE = {"logic": 64, "shortwait": 2048, "production": 2048}
SEARCH_WINDOWS = (4000, 4000, 4000, 6000, 12000)
SHORT_WAIT = 64
# The short-wait builds wait 4096 clocks instead of 4e6, and the model's
# high-pass settles, when init opens, as far as the production wait would take it.
HP_SKIP_S = (4000000 - 4096) * 250e-9
HP_WAIT = {"logic": 4096, "shortwait": 4096, "production": 4000000}
FINAL_WINDOW = {"logic": 12000, "shortwait": 400000, "production": 400000}

PHASES = [k / 8 for k in range(8)]
SLOPES = ("ss_cold", "ff_hot")
DECISION_CODES = (32, 16, 48, 8, 24, 40, 56, 4, 12, 20, 28, 36, 44, 52, 60,
                  2, 6, 10, 14, 18, 22, 26, 30, 34, 38, 42, 46, 50, 54, 58, 62)
SIDE_STEPS = (0.5, 1.5, 2.5, 3.5, 4.5)


class BenchError(Exception):
    pass


@dataclass
class Case:
    name: str
    build: str
    params: Path
    zero: float                      # code at which the count difference crosses zero in use
    expect: str = "nearest"          # nearest, pair, or done
    arguments: dict = field(default_factory=dict)
    simulator: str = "verilator"
    start_ms: float = 0.0            # reset release that the sequence counts from


def offset_mv(zero):
    return (zero - CODE_CENTRE) * CODE_STEP_MV


def search_zeros():
    """Zeros 0.5 to 4.5 steps either side of every decision of the search.

    Many decisions share a zero (16 + 4.5 is 20 - 0.5), and a zero is one case
    however many decisions it stands beside."""
    zeros = set()
    for code in DECISION_CODES:
        for steps in SIDE_STEPS:
            zeros.add(code - steps)
            zeros.add(code + steps)
    return sorted(zeros)


def noisy_params(base, seed, run_dir):
    """The base channel with preamplifier noise in use: four first-order
    processes a decade apart, equal in power, so the spectrum falls about as
    1/f from 1 kHz down to 0.1 Hz, scaled to 0.26 mVrms."""
    generator = random.Random(seed)
    step = 1e-4
    samples = 3000
    states = [0.0] * 4
    corners = (1e-3, 1e-2, 1e-1, 1.0)
    values = []
    for _ in range(samples + 20000):
        total = 0.0
        for k, tau in enumerate(corners):
            keep = 2.718281828 ** (-step / tau)
            states[k] = keep * states[k] + (1 - keep * keep) ** 0.5 * generator.gauss(0.0, 1.0)
            total += states[k]
        values.append(total / 2.0)
    values = values[-samples:]
    mean = sum(values) / samples
    rms = (sum((v - mean) ** 2 for v in values) / samples) ** 0.5
    lines = base.read_text().splitlines()
    lines += [f"noise {0.26e-3 * (v - mean) / rms:.6e}" for v in values]
    path = run_dir / f"{base.stem}_noise_{seed}.par"
    path.write_text("\n".join(lines) + "\n")
    return path


def shifted_params(base, codes, run_dir):
    """The base channel whose output moves by the given number of codes when init opens.

    vos_closed takes the opposite shift, so the zero in use stays where the case puts it."""
    lines = []
    for line in base.read_text().splitlines():
        if line.startswith("vos_closed "):
            line = f"vos_closed {-codes * CODE_STEP_MV * 1e-3:.6e}"
        lines.append(line)
    path = run_dir / f"{base.stem}_in_use_{codes:+g}.par"
    path.write_text("\n".join(lines) + "\n")
    return path


def case_list(run_dir):
    cases = []

    # the search: every zero at both count slopes and eight phases of pulse_n
    for zero in search_zeros():
        for slope in SLOPES:
            for phase in PHASES:
                cases.append(Case(f"search z={zero} {slope} phase={phase}", "logic",
                                  CASES / f"{slope}.par", zero,
                                  arguments={"phase_b": phase}))

    # far beyond the trim range
    for zero in (-20.0, 85.0):
        for slope in SLOPES:
            cases.append(Case(f"beyond z={zero} {slope}", "logic", CASES / f"{slope}.par", zero,
                              arguments={"phase_b": 0.3}))

    # the final pair over production windows, where one count is 10 Hz
    for zero in (10.3, 10.7, 31.3, 31.7, 52.3, 52.7):
        for slope in SLOPES:
            cases.append(Case(f"final z={zero} {slope}", "shortwait", CASES / f"{slope}.par", zero,
                              arguments={"phase_b": 0.6, "hp_skip_s": HP_SKIP_S}))

    # mains ripple at the transconductor input, 100 times larger in use
    for hertz in (50.0, 60.0):
        cases.append(Case(f"ripple {hertz:g} Hz", "shortwait", CASES / "ff_hot.par", 27.3,
                          arguments={"phase_b": 0.2, "hp_skip_s": HP_SKIP_S, "ripple_mv": 0.5,
                                     "ripple_hz": hertz}))

    # a stream that stops anywhere must still end in done
    stops = {"ARM": 0.01, "search": 3.0, "wait": 8.0, "first final": 10.0, "second final": 13.0}
    for stream in ("p", "n"):
        for where, when in stops.items():
            cases.append(Case(f"pulse_{stream} stops in {where}", "logic", CASES / "ss_cold.par", 40.2,
                              expect="done",
                              arguments={"phase_b": 0.4, f"stop_{stream}_ms": when,
                                         "limit_ms": 60.0}))

    # reset during the search and during the wait, then a whole calibration
    for where, when in (("search", 3.0), ("wait", 8.0)):
        cases.append(Case(f"reset in {where}", "logic", CASES / "ff_hot.par", 17.2,
                          arguments={"phase_b": 0.7, "reset_ms": when}, start_ms=when))

    # the zero in use 0.8 of a code from the one with init closed, either way:
    # the final pair must find the zero in use (it reaches one code either side
    # of the search's result, so a larger shift is out of its reach)
    for shift in (-0.8, 0.8):
        cases.append(Case(f"in use {shift:+g} codes", "shortwait",
                          shifted_params(CASES / "ff_hot.par", shift, run_dir), 30.2,
                          arguments={"phase_b": 0.45, "hp_skip_s": HP_SKIP_S}))

    # a search step near zero that reads the wrong sign, then a zero in use
    # almost a code further on: the final stage must step on to reach it
    for phase in PHASES:
        cases.append(Case(f"beyond the pair phase={phase}", "shortwait",
                          shifted_params(CASES / "ss_cold.par", 0.87, run_dir), 57.26,
                          arguments={"phase_b": phase, "hp_skip_s": HP_SKIP_S}))

    # preamplifier noise on: only the two codes around the zero are asked for
    for slope in SLOPES:
        for seed in (11, 12):
            cases.append(Case(f"noise seed={seed} {slope}", "shortwait",
                              noisy_params(CASES / f"{slope}.par", seed, run_dir), 35.4,
                              expect="pair", arguments={"phase_b": 0.1, "hp_skip_s": HP_SKIP_S}))

    # the production build, whose wait is 4e6 clocks
    cases.append(Case("production", "production", CASES / "ss_cold.par", 20.3,
                      arguments={"phase_b": 0.5}))

    # Icarus against Verilator on three search cases
    for zero, phase in ((31.5, 0.0), (12.5, 0.375), (45.5, 0.875)):
        cases.append(Case(f"icarus z={zero} ss_cold phase={phase}", "logic", CASES / "ss_cold.par",
                          zero, arguments={"phase_b": phase}, simulator="icarus"))
    return cases


def command(case):
    arguments = dict(case.arguments)
    arguments["params"] = case.params
    arguments["offset_mv"] = offset_mv(case.zero)
    arguments.setdefault("limit_ms", 40.0 if case.build == "logic" else 2000.0)
    plusargs = [f"+{key}={value}" for key, value in arguments.items()]
    if case.simulator == "icarus":
        return ["vvp", "-n", str(BUILDS / f"{case.build}.vvp")] + plusargs
    return [str(BUILDS / case.build / "model_top")] + plusargs


def parse(text):
    """Figures and the static rate difference at every code from one run's output."""
    figures = {}
    differences = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            try:
                figures[fields[0]] = float(fields[2])
            except ValueError:
                raise BenchError(f"unreadable figure: {line!r}") from None
        elif len(fields) == 3 and fields[0] == "use_diff":
            differences[int(fields[1])] = float(fields[2])
    for name in ("done", "kept", "done_ms", "init_ms", "short_ms", "trim_moves_after_short",
                 "trim_moves_in_settle", "unknown_outputs", "final_window_ms"):
        if name not in figures:
            raise BenchError(f"no {name} in the output")
    if sorted(differences) != list(range(64)):
        raise BenchError(f"{len(differences)} of 64 codes in the static table")
    return figures, [differences[code] for code in range(64)]


def codes_around_zero(differences):
    """The two codes whose rate differences straddle zero, or the end code twice."""
    if differences[0] >= 0:
        return 0, 0
    if differences[63] <= 0:
        return 63, 63
    high = next(code for code in range(64) if differences[code] >= 0)
    return high - 1, high


def judge_code(expect, kept, differences, window_ms):
    """Problems with the kept code, or an empty list.

    The nearest code must be kept, unless the two codes' count differences
    lie within 2.5 counts of a final window of each other: each window's count
    of pulse_n is off by up to 1.25 through the synchroniser, so two windows can
    trade places inside that band."""
    low, high = codes_around_zero(differences)
    if expect == "done":
        return []
    if expect == "pair" or low == high:
        return [] if kept in (low, high) else [f"kept {kept}, not {low} or {high}"]
    nearest, other = (low, high) if abs(differences[low]) <= abs(differences[high]) else (high, low)
    if kept == nearest:
        return []
    counts_apart = abs(abs(differences[low]) - abs(differences[high])) * window_ms * 1e-3
    if kept == other and counts_apart <= 2.5:
        return []
    return [f"kept {kept}, nearest {nearest} ({differences[nearest]:.0f} Hz against "
            f"{differences[other]:.0f} Hz at {other})"]


def judge_sequence(case, figures):
    problems = []
    if figures["done"] != 1:
        return ["done never rose"]
    search_ms = case.start_ms + (SETTLE[case.build] + sum(SEARCH_WINDOWS)) * CLOCK_MS
    if figures["init_ms"] < search_ms:
        problems.append(f"init opened at {figures['init_ms']:.3f} ms, before the search could end")
    in_use_ms = (HP_WAIT[case.build] + FINAL_WINDOW[case.build]) * CLOCK_MS
    if figures["short_ms"] - figures["init_ms"] < in_use_ms:
        problems.append("short opened before the wait and a final window in use")
    released = (figures["done_ms"] - figures["short_ms"]) / CLOCK_MS
    if abs(released - SHORT_WAIT) > 1.01:
        problems.append(f"done rose {released:.1f} clocks after short")
    if figures["trim_moves_after_short"]:
        problems.append("trim moved after short opened")
    if figures["trim_moves_in_settle"]:
        problems.append("trim moved while settling")
    if figures["unknown_outputs"]:
        problems.append(f"{figures['unknown_outputs']:.0f} clocks with unknown outputs")
    return problems


def run(case, run_dir):
    result = subprocess.run(command(case), cwd=run_dir, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"simulator exit {result.returncode}: {result.stdout[-400:]} {result.stderr[-400:]}")
    return parse(result.stdout)


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    cases = case_list(run_dir)
    failures = []
    verilator_results = {}
    for case in cases:
        try:
            figures, differences = run(case, run_dir)
            problems = judge_sequence(case, figures)
            if figures["done"] == 1:
                problems += judge_code(case.expect, int(figures["kept"]), differences,
                                       figures["final_window_ms"])
            if case.simulator == "icarus":
                twin = case.name.replace("icarus", "search")
                if twin not in verilator_results:
                    problems.append("no Verilator twin")
                elif verilator_results[twin] != (figures["kept"], figures["done_ms"]):
                    problems.append(f"Icarus gave {figures['kept']:.0f} at {figures['done_ms']} ms, "
                                    f"Verilator {verilator_results[twin]}")
            else:
                verilator_results[case.name] = (figures["kept"], figures["done_ms"])
        except BenchError as error:
            problems = [str(error)]
        if problems:
            failures.append(case.name)
            print(f"miss: {case.name}: {'; '.join(problems)}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    print(f"failures = {len(failures)}")
    print(f"cases = {len(cases)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
