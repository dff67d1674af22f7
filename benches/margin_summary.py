"""Convergence margin of cfpuf_core by corner, from the crp records of cfpuf_margin runs."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

BENCH = "cfpuf_margin"
CHALLENGES = Path(__file__).resolve().parent.parent / "tests" / "cases" / "challenges16.txt"
FIELDS = ("core", "challenge", "response", "converged", "br_final",
          "t_release_ps", "t_br_last_rise_ps", "t_ro_first_rise_ps", "t_ro_period_ps")


class RecordError(Exception):
    pass


def read_challenges(path=CHALLENGES):
    try:
        lines = Path(path).read_text().split()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    challenges = []
    for word in lines:
        if not re.fullmatch(r"\d+", word) or int(word) > 127:
            raise RecordError(f"{path}: '{word}' is not a challenge from 0 to 127")
        challenges.append(int(word))
    if not challenges:
        raise RecordError(f"{path}: no challenge")
    if len(set(challenges)) != len(challenges):
        raise RecordError(f"{path}: a challenge is listed twice")
    return challenges


def parse_record(line, where):
    fields = line.strip().split(",")
    if len(fields) != len(FIELDS) + 1:
        raise RecordError(f"{where}: {len(fields)} fields, not {len(FIELDS) + 1}: '{line.strip()}'")
    record = {}
    for name, text in zip(FIELDS, fields[1:]):
        if name == "core":
            if not re.fullmatch(r"\w+", text):
                raise RecordError(f"{where}: core '{text}' is not a name")
            record[name] = text
        elif name == "t_ro_period_ps":
            if not re.fullmatch(r"\d+(\.\d+)?", text) or float(text) <= 0:
                raise RecordError(f"{where}: {name} '{text}' is not a positive number")
            record[name] = float(text)
        else:
            if not re.fullmatch(r"-?\d+", text):
                raise RecordError(f"{where}: {name} '{text}' is not a whole number")
            record[name] = int(text)
    if not 0 <= record["challenge"] <= 127:
        raise RecordError(f"{where}: challenge {record['challenge']} is not from 0 to 127")
    for name in ("response", "converged", "br_final"):
        if record[name] not in (0, 1):
            raise RecordError(f"{where}: {name} is {record[name]}, not 0 or 1")
    release = record["t_release_ps"]
    if release < 0:
        raise RecordError(f"{where}: t_release_ps is negative")
    rise = record["t_br_last_rise_ps"]
    if rise != -1 and rise <= release:
        raise RecordError(f"{where}: t_br_last_rise_ps {rise} is neither -1 nor after the release at {release}")
    if record["t_ro_first_rise_ps"] <= release:
        raise RecordError(f"{where}: t_ro_first_rise_ps {record['t_ro_first_rise_ps']} is not after the release at {release}")
    return record


def read_records(log, challenges):
    """The records of one run log, one a challenge in the order of the list."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise RecordError(f"{log}: {error.strerror}") from None
    records, measured = [], {}
    for number, line in enumerate(text.split("\n"), 1):
        where = f"{log} line {number}"
        # the deck measures these just before the record, in seconds and volts
        if match := re.match(r"(ro_at_rise|t_br_edge)\s*=\s*(\S+)\s*$", line):
            try:
                measured[match[1]] = float(match[2])
            except ValueError:
                raise RecordError(f"{where}: {match[1]} '{match[2]}' is not a number") from None
        if "crp," not in line:
            continue
        if not line.startswith("crp,"):
            raise RecordError(f"{where}: a record that does not start the line: '{line.strip()}'")
        record = parse_record(line, where)
        seen = [earlier["challenge"] for earlier in records]
        if record["challenge"] in seen:
            raise RecordError(f"{where}: challenge {record['challenge']} is recorded twice")
        if len(records) == len(challenges):
            raise RecordError(f"{where}: challenge {record['challenge']} is recorded after the last of the list")
        if record["challenge"] != challenges[len(records)]:
            raise RecordError(f"{where}: challenge {record['challenge']} is out of order, expected {challenges[len(records)]}")
        record["ro_at_rise"] = measured.get("ro_at_rise")
        record["t_br_edge_ps"] = round(measured["t_br_edge"] * 1e12) if "t_br_edge" in measured else None
        record["log"] = log
        measured = {}
        records.append(record)
    if len(records) < len(challenges):
        missing = " ".join(map(str, challenges[len(records):]))
        raise RecordError(f"{log}: no record of challenge {missing}")
    return records


def run_point(log):
    """(corner, vdd, temperature) of a run log, from the circuit title and the analysis line."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise RecordError(f"{log}: {error.strerror}") from None
    title = re.search(r"(?m)^Circuit: \* \S+ at (\w+), (\S+) v, (\S+) c\s*$", text)
    analysis = re.findall(r"Doing analysis at TEMP = (\S+)", text)
    if not title:
        raise RecordError(f"{log}: no circuit title naming the corner")
    if not analysis:
        raise RecordError(f"{log}: ngspice reported no analysis temperature")
    temps = {float(value) for value in analysis}
    if len(temps) != 1 or abs(temps.pop() - float(title[3])) > 0.01:
        raise RecordError(f"{log}: the analysis ran at {', '.join(analysis)} C, not the corner's {title[3]} C")
    return title[1], float(title[2]), float(title[3])


def run_logs(out, bench=BENCH):
    folder = Path(out) / "spec" / bench
    if not folder.is_dir():
        raise RecordError(f"{out}: no run folder {folder}")
    logs = sorted(folder.glob("*/run.log"))
    if not logs:
        raise RecordError(f"{folder}: no run.log")
    return logs


def summary(records, vdd=None):
    """Figures of a list of records taken together; with vdd, also how many responses equal the RO tap's
    level at the BR tap's last rise."""
    converged = np.array([record["converged"] for record in records])
    response = np.array([record["response"] for record in records])
    t_ro = np.array([record["t_ro_period_ps"] for record in records]) / 1000
    t_br = np.array([(record["t_br_last_rise_ps"] - record["t_release_ps"]) / 1000
                     for record in records if record["t_br_last_rise_ps"] != -1])
    figures = {
        "evaluations": len(records),
        "conv_frac": converged.mean(),
        "p1": response.mean(),
        "t_ro_median_ns": np.median(t_ro),
        "t_ro_p95_ns": np.percentile(t_ro, 95),
        "no_br_rise": len(records) - len(t_br),
    }
    if len(t_br):
        figures |= {"t_br_mean_ns": t_br.mean(), "t_br_median_ns": np.median(t_br),
                    "t_br_p95_ns": np.percentile(t_br, 95), "t_br_max_ns": t_br.max()}
    if vdd is not None:
        checked = [record for record in records if record["ro_at_rise"] is not None]
        figures["capture_checked"] = len(checked)
        figures["capture_differ"] = [record for record in checked if record["response"] != (record["ro_at_rise"] > vdd / 2)]
    return figures


def main(argv):
    parser = argparse.ArgumentParser(
        prog="margin_summary.py",
        description="Each OUT is the --out folder of a signoff sim run of cfpuf_margin; every run.log "
                    "under OUT/spec/cfpuf_margin/ is one sample. Samples are grouped by the corner and "
                    "temperature that ngspice reports.")
    parser.add_argument("--challenges", default=CHALLENGES, help="the challenge list of the deck")
    parser.add_argument("--bench", default=BENCH, help="the bench whose run logs are read (default %(default)s)")
    parser.add_argument("--nominal", action="store_true",
                        help="also list each evaluation of the runs without mismatch")
    parser.add_argument("out", nargs="+", metavar="OUT")
    args = parser.parse_args(argv)
    try:
        challenges = read_challenges(args.challenges)
        groups = {}
        for out in args.out:
            for log in run_logs(out, args.bench):
                # signoff names a sample's folder CORNER_sample_SEED and a run without mismatch CORNER,
                # with the point between them under --at (tt_temp_27.0_sample_1)
                kind = "mismatch" if re.fullmatch(r"\S+_sample_\d+", log.parent.name) else "nominal"
                groups.setdefault((*run_point(log), kind), []).append(read_records(log, challenges))
    except RecordError as error:
        print(f"margin_summary: error: {error}", file=sys.stderr)
        return 1

    print("| corner | temp (C) | samples | evaluations | converged within 100 ns | "
          "T_BR median (ns) | T_BR p95 (ns) | T_BR max (ns) | T_RO median (ns) | T_RO p95 (ns) | p1 | no BR rise | "
          "resp = RO tap at last BR rise |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    differ = []
    for (corner, vdd, temp, kind), runs in sorted(groups.items()):
        figures = summary([record for run in runs for record in run], vdd)
        differ += figures["capture_differ"]
        agree = figures["capture_checked"] - len(figures["capture_differ"])
        samples = len(runs) if kind == "mismatch" else f"{len(runs)} nominal"
        t_br = [f"{figures[name]:.2f}" if name in figures else "-" for name in ("t_br_median_ns", "t_br_p95_ns", "t_br_max_ns")]
        print(f"| {corner} | {temp:g} | {samples} | {figures['evaluations']} | {100 * figures['conv_frac']:.1f} % | "
              f"{' | '.join(t_br)} | {figures['t_ro_median_ns']:.3f} | {figures['t_ro_p95_ns']:.3f} | "
              f"{figures['p1']:.3f} | {figures['no_br_rise']} | {agree} of {figures['capture_checked']} |")

    if differ:
        print("\nresponses other than the RO tap's level at the BR tap's last rise:")
    for record in differ:
        pulse = ""
        if record["t_br_edge_ps"] is not None and record["t_br_edge_ps"] > record["t_br_last_rise_ps"]:
            pulse = f", last BR pulse {record['t_br_edge_ps'] - record['t_br_last_rise_ps']} ps"
        print(f"- {record['log']}, challenge {record['challenge']}: resp {record['response']}, "
              f"BR tap's last rise at {record['t_br_last_rise_ps'] / 1000:.3f} ns, RO tap {record['ro_at_rise']:.3f} V{pulse}")

    if args.nominal:
        print("\n| corner | temp (C) | challenge | BR tap at the end | BR tap's last edge after release (ns) | "
              "converged within 100 ns | T_RO (ns) |")
        print("|---|---|---|---|---|---|---|")
        for (corner, vdd, temp, kind), runs in sorted(groups.items()):
            if kind != "nominal":
                continue
            for record in sorted((record for run in runs for record in run), key=lambda record: record["challenge"]):
                edge = "-"
                if record["t_br_edge_ps"] is not None:
                    edge = f"{(record['t_br_edge_ps'] - record['t_release_ps']) / 1000:.2f}"
                print(f"| {corner} | {temp:g} | {record['challenge']} | {record['br_final']} | {edge} | "
                      f"{'yes' if record['converged'] else 'no'} | {record['t_ro_period_ps'] / 1000:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
