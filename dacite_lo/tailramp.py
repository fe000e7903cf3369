"""Tail code that lo_ctrl's TAIL ramp picks from a series of amp_ok reads."""

from pathlib import Path

import numpy as np

from dacite_lo.waves import MeasureError, read_table, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
TOP_CODE = 15
RAMP_BAND = 8
RAMP_KICK = 37.5e-3
RAMP_STEP = 100e-12
RAMP_STOP = 400e-9
READ_AT = 399e-9


class RampError(ValueError):
    pass


def pick_tail_code(reads):
    """(code, cal_fail) from (code, amp_ok) reads in ramp order, code 15 first and one lower each step.

    The ramp stops at its first low read. The code kept is one above the lowest code that read high,
    and 15 with cal_fail when code 15 already reads low.
    """
    reads = list(reads)
    if not reads:
        raise RampError("no amp_ok read")
    lowest_high = None
    for step, (code, ok) in enumerate(reads):
        if code != TOP_CODE - step:
            raise RampError(f"read {step} is at code {code}, expected {TOP_CODE - step}")
        if ok not in (True, False):
            raise RampError(f"amp_ok read at code {code} is {ok!r}, not a logic level")
        if not ok:
            break
        lowest_high = code
    else:
        if lowest_high != 0:
            raise RampError(f"the ramp ends at code {reads[-1][0]} with amp_ok still high")
    if lowest_high is None:
        return TOP_CODE, True
    return min(TOP_CODE, lowest_high + 1), False


def read_ramp(path, vdd):
    """(code, amp_ok) reads from a bench's ramp file, lines of the code and amp_ok's level in volts."""
    path = Path(path)
    if not path.is_file():
        raise RampError(f"{path}: no such file")
    reads = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            code, level = int(float(fields[0])), float(fields[1])
        except (IndexError, ValueError):
            raise RampError(f"{path}:{number}: unreadable line {line!r}") from None
        if 0.2 * vdd < level < 0.8 * vdd:
            raise RampError(f"{path}:{number}: amp_ok at {level:.3g} V is no logic level")
        reads.append((code, level >= 0.5 * vdd))
    return reads


def ramp_runs(folder, vdd):
    """(code, amp_ok) reads from a bench's ramp runs, ramp15.txt down to the last one written."""
    folder = Path(folder)
    reads = []
    for code in range(TOP_CODE, -1, -1):
        path = folder / f"ramp{code}.txt"
        if not path.is_file():
            break
        table = read_table(path, ["time", "v(amp_ok)"])
        if table["time"][-1] < READ_AT:
            raise RampError(f"{path.name}: the run ends before the read at {READ_AT:g} s")
        level = float(np.interp(READ_AT, table["time"], table["v(amp_ok)"]))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise RampError(f"{path.name}: amp_ok at {level:.3g} V is no logic level")
        reads.append((code, level >= 0.5 * vdd))
    return reads


# RAMP DECK
# The same runs as the vco bench's ramp, on the bench's fixture, for the benches that fit the
# oscillator: each code from a fresh kick at band 8 and vmid, amp_ok read at 399 ns.
def ramp_deck(header, netlist, vdd, vmid):
    codes = " ".join(str(code) for code in range(TOP_CODE, -1, -1))
    return (f"dacite-lo tail ramp at band {RAMP_BAND}\n"
            f".include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n"
            f".include {ROOT / 'spice' / 'vco.sp'}\n.include {ROOT / 'tb' / 'coil.sp'}\n"
            f".param band={RAMP_BAND} tcode={TOP_CODE} vc={vmid:.6g} ikick={RAMP_KICK:g} dvstep=0 tstep=1\n"
            f".include {ROOT / 'tb' / 'vco_fixture.sp'}\n"
            ".options method=trap trtol=20\n"
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"foreach code {codes}\n"
            "  alterparam tcode=$code\n"
            "  reset\n"
            f"  tran {RAMP_STEP:g} {RAMP_STOP:g} 0 {RAMP_STEP:g}\n"
            "  let vd = v(outp) - v(outn)\n"
            "  wrdata ramp{$code}.txt v(amp_ok) vd i(vcore)\n"
            f"  meas tran ok_level find v(amp_ok) at={READ_AT:g} > /dev/null\n"
            f"  if ok_level < {vdd / 2:g}\n"
            "    destroy all\n"
            "    break\n"
            "  end\n"
            "  destroy all\n"
            "end\n"
            ".endc\n.end\n")


def measure(header, netlist, vdd, vmid, folder):
    """Run the ramp and return (code, cal_fail, reads)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("ramp*.txt"):
        old.unlink()
    deck = folder / "tail_ramp.sp"
    deck.write_text(ramp_deck(header, netlist, vdd, vmid))
    run_ngspice(deck, folder)
    try:
        reads = ramp_runs(folder, vdd)
        code, cal_fail = pick_tail_code(reads)
    except RampError as error:
        raise MeasureError(str(error)) from None
    (folder / "tail_code.txt").write_text(f"{code}\n")
    return code, cal_fail, reads


def read_code(path):
    """The code in a tail_code.txt that measure wrote."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text().strip()
    if not text.isdigit() or int(text) > TOP_CODE:
        raise MeasureError(f"{path}: {text!r} is no tail code")
    return int(text)
