"""Supply leak of each supply domain to the I and Q outputs, with 10 mV of ripple on one at a time.

Each domain's leak is the differential output at 10 MHz over the ripple on that domain, in V/V
with its phase. The domains' leaks add as phasors to the leak of the run with every domain
rippled, which the bench prints beside their sum. PSRR_SAMPLE=N runs mismatch sample N of the
corner, with the header that signoff writes for that sample, and PSRR_SPLIT_DOMAINS a few domains
alone.
"""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .command import BENCHES, run_deck
from .gain import differential
from .run import main, run_folder
from .stimulus import F_IF, F_LO, F_RF
from .tone import MeasureError, column, lo_free_tone, phase_deg, read_table, tone

DOMAINS = ("lo_gate", "lo_drive", "array", "tia", "other")
DECK = BENCHES / "psrr_split.sp"
# the settling of the records made so far
SETTLE = 80e-9
RUN_PARAMS = ".param vs=0 ripple=0"
SAVED = "v(out_ip) v(out_in) v(out_qp) v(out_qn) v(src1) v(vdd)"
PROBE = "v(xdut.vdd_rippled)"
RIPPLE_SOURCE = f"VRIPPLE vdd_rippled vdd dc 0 sin(0 10m {F_IF:g} 0 0 0)"
# a supply that is not rippled must stay this quiet against the rippled one
QUIET = 1e-3

XLO = "XLO clk_i clk_q lo0 lo1 lo2 lo3 vdd vss lo_gen"
XA1 = "+ p1s4_b0 p1s4_b1 p1s4_b2 p1s4_b3 p1s8_b0 p1s8_b1 p1s8_b2 p1s8_b3 vbp_lnta vdd vss slice_array"
XA2 = "+ p2s4_b0 p2s4_b1 p2s4_b2 p2s4_b3 p2s8_b0 p2s8_b1 p2s8_b2 p2s8_b3 vbp_lnta vdd vss slice_array_p2"
XP1 = "+ r1_park0 r1_park1 r1_park2 r1_park3 vdd vss rx_path"
XP2 = "+ r2_park0 r2_park1 r2_park2 r2_park3 vdd vss rx_path"
XTI = "XTI ip in out_ip out_in rsel0 rsel1 rsel2 csel0 csel1 csel2 walk_tia vbp_tia vdd vss tia"
XTQ = "XTQ qp qn out_qp out_qn rsel0 rsel1 rsel2 csel0 csel1 csel2 walk_tia vbp_tia vdd vss tia"
WALK1 = "XMWP1 walk_b walk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26"
WALK2 = "XMWP2 walk_tia walk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94"
SUPPLY_LINES = {
    "lo_gate": [XLO.replace(" vdd vss lo_gen", " vdd vdd_drive vss lo_gen_split")],
    "lo_drive": [XLO.replace(" vdd vss lo_gen", " vdd vdd_drive vss lo_gen_split")],
    "array": ["XBIAS vbp_lnta vbp_tia vbp_park vdd vss bias_gen", XA1, XA2],
    "tia": [XTI, XTQ, "XPARK park vbp_park vdd vss park_bias"],
    "other": [XP1, XP2, "XESD1 rf1 vdd vss rf_esd", "XESD2 rf2 vdd vss rf_esd", WALK1, WALK2],
}


def receiver_lines(domain):
    """Lines of baoweave_rx that put one domain on the rippled supply, vdd_rippled; every run
    takes lo_gen_split, with the drivers' supply on vdd unless they are the domain."""
    lines = {XLO: XLO.replace(" vdd vss lo_gen", " vdd vdd vss lo_gen_split")}
    if domain is None:
        return lines
    for line in SUPPLY_LINES[domain]:
        if domain == "lo_gate":
            lines[XLO] = XLO.replace(" vdd vss lo_gen", " vdd_rippled vdd vss lo_gen_split")
        elif domain == "lo_drive":
            lines[XLO] = XLO.replace(" vdd vss lo_gen", " vdd vdd_rippled vss lo_gen_split")
        else:
            lines[line] = line.replace(" vdd vdd ", " vdd_rippled vdd_rippled ").replace(
                " vdd vss ", " vdd_rippled vss ")
    lines["* estimated wiring"] = RIPPLE_SOURCE + "\n* estimated wiring"
    return lines


LO_GEN = re.compile(r"^\.subckt lo_gen ([^\n]*?)\bvdd vss\s*$(.*?)^\.ends", re.IGNORECASE | re.MULTILINE | re.DOTALL)
DRIVER_PMOS = re.compile(r"^(XMd\d_p \S+ \S+) vdd vdd ", re.MULTILINE)
SAMPLE_SWITCH = re.compile(r"^\.param MC_MM_SWITCH=\d+\s*$", re.MULTILINE)
SEED = re.compile(r"^\.option seed=\d+\s*$", re.MULTILINE)


def split_lo_gen(netlist):
    """The netlist with a copy of lo_gen, lo_gen_split, whose final driver PMOS have a supply port
    of their own (vdd_drive) beside the gating's vdd."""
    match = LO_GEN.search(netlist)
    if not match:
        raise MeasureError("the netlist has no lo_gen subcircuit ending in 'vdd vss'")
    body, count = DRIVER_PMOS.subn(r"\1 vdd_drive vdd_drive ", match.group(2))
    if count != 4:
        raise MeasureError(f"lo_gen has {count} final driver PMOS on vdd, not 4")
    return (netlist + f"\n.subckt lo_gen_split {match.group(1)}vdd vdd_drive vss{body}.ends\n")


def sample_header(header, sample):
    """signoff's header of the corner, turned into that of mismatch sample `sample`."""
    if sample < 1:
        raise MeasureError(f"mismatch sample {sample} is not a positive number")
    header, switches = SAMPLE_SWITCH.subn(".param MC_MM_SWITCH=1", header)
    header, seeds = SEED.subn(f".option seed={sample}", header)
    if switches != 1 or seeds != 1:
        raise MeasureError("the header has no single MC_MM_SWITCH and seed line to set a sample")
    return header


def domain_runs(domains=DOMAINS):
    """Deck and receiver replacements of each run: the wanted tone, each domain alone, and, when
    every domain is run, the whole supply rippled as in the psrr bench."""
    def saved(names):
        return {f"save {SAVED}": f"save {names}", f"wrdata psrr_split.dat {SAVED}": f"wrdata psrr_split.dat {names}"}

    runs = {"signal": ({RUN_PARAMS: ".param vs=2m ripple=0"}, receiver_lines(None))}
    for domain in domains:
        runs[domain] = (saved(f"{SAVED} {PROBE}"), receiver_lines(domain))
    if set(domains) == set(DOMAINS):
        runs["all"] = ({RUN_PARAMS: ".param vs=0 ripple=10m"}, receiver_lines(None))
    return runs


def output_tone(data, plus, minus):
    time = column(data, "time")
    return lo_free_tone(time, differential(data, plus, minus), F_IF, SETTLE, 1, 1 / F_LO)


def ripple_tone(data, domain):
    """The ripple phasor of the run, on vdd_rippled for a domain and on vdd for the whole supply.
    In a domain's run vdd must stay quiet."""
    time = column(data, "time")
    supply = tone(time, column(data, "v(vdd)"), F_IF, SETTLE, 1)
    if domain == "all":
        rippled = supply
    else:
        rippled = tone(time, column(data, PROBE), F_IF, SETTLE, 1) - supply
        if abs(supply) > QUIET * abs(rippled):
            raise MeasureError(f"vdd carries {abs(supply):.3g} V of ripple in the run of {domain}")
    if not abs(rippled) > 1e-4:
        raise MeasureError(f"the run of {domain} has no ripple ({abs(rippled):.3g} V)")
    return rippled


def split_figures(tables):
    """Leak of each domain run and of the whole supply on I and Q, in V/V and degrees, and as
    rejection referred to the gain. The sum and the whole supply need every domain."""
    signal = tables["signal"]
    emf = abs(tone(column(signal, "time"), column(signal, "v(src1)"), F_RF, SETTLE, 92))
    figures = {}
    for channel, plus, minus in (("i", "out_ip", "out_in"), ("q", "out_qp", "out_qn")):
        gain = abs(output_tone(signal, plus, minus)) / (emf / 2)
        figures[f"gain_{channel}_db"] = 20 * math.log10(gain)
        runs = [name for name in DOMAINS + ("all",) if name in tables]
        leaks = {run: output_tone(tables[run], plus, minus) / ripple_tone(tables[run], run)
                 for run in runs}
        if "all" in leaks:
            leaks["sum"] = sum(leaks[name] for name in DOMAINS)
        for run, leak in leaks.items():
            figures[f"leak_{channel}_{run}_vv"] = abs(leak)
            figures[f"phase_{channel}_{run}_deg"] = phase_deg(leak)
            figures[f"psrr_{channel}_{run}_db"] = 20 * math.log10(gain / abs(leak))
    return figures


def table_text(figures):
    """The leaks as a table, a row a run, for the record."""
    lines = [f"gain I {figures['gain_i_db']:.2f} dB, Q {figures['gain_q_db']:.2f} dB",
             f"{'ripple on':10s} {'I V/V':>8s} {'I deg':>7s} {'I dB':>6s} {'Q V/V':>8s} {'Q deg':>7s} {'Q dB':>6s}"]
    for run in DOMAINS + ("sum", "all"):
        if f"leak_i_{run}_vv" not in figures:
            continue
        cells = []
        for channel in "iq":
            cells += [f"{figures[f'leak_{channel}_{run}_vv']:8.4f}", f"{figures[f'phase_{channel}_{run}_deg']:7.1f}",
                      f"{figures[f'psrr_{channel}_{run}_db']:6.1f}"]
        lines.append(f"{run:10s} " + " ".join(cells))
    return "\n".join(lines) + "\n"


def measure():
    folder = run_folder()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    split = folder / "netlist_split.spice"
    split.write_text(split_lo_gen(Path(netlist).read_text()))
    os.environ["SIGNOFF_NETLIST"] = str(split)
    sample = os.environ.get("PSRR_SAMPLE")
    if sample:
        try:
            number = int(sample)
        except ValueError:
            raise MeasureError(f"PSRR_SAMPLE={sample!r} is not a sample number") from None
        written = folder / "header_sample.spice"
        written.write_text(sample_header(Path(header).read_text(), number))
        os.environ["SIGNOFF_HEADER"] = str(written)

    domains = (os.environ.get("PSRR_SPLIT_DOMAINS") or ",".join(DOMAINS)).split(",")
    unknown = [name for name in domains if name not in DOMAINS]
    if unknown or not domains:
        raise MeasureError(f"PSRR_SPLIT_DOMAINS names {', '.join(unknown) or 'nothing'}; "
                           f"the domains are {', '.join(DOMAINS)}")
    runs = domain_runs(domains)
    jobs = int(os.environ.get("PSRR_SPLIT_JOBS", len(runs)))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = {name: pool.submit(run_deck, folder / name, DECK, replace, receiver)
                for name, (replace, receiver) in runs.items()}
        for future in done.values():
            future.result()
    sparse = [name for name in runs if (folder / name / "psrr_split.klu.log").exists()]
    tables = {name: read_table(folder / name / "psrr_split.dat") for name in runs}
    figures = split_figures(tables)
    note = f"runs repeated with Sparse after KLU stopped: {', '.join(sparse)}\n" if sparse else ""
    (folder / "split_table.txt").write_text(table_text(figures) + note)
    return figures | {"sparse_runs": len(sparse)} | ({"sample": int(sample)} if sample else {})


if __name__ == "__main__":
    sys.exit(main(measure))
