"""The `skerro` command."""
from __future__ import annotations

import os
import sys
import time

import click

from .errors import SkerroError


from .pool import jobs, parallel_map


def parallel(fn, names, label):
    """Run fn over names on all workers, printing one progress line per cell."""
    return parallel_map(fn, names, label, progress=lambda m: click.echo(m, err=True))


@click.group(context_settings={"help_option_names": ["-h", "--help"]})
@click.version_option(package_name="skerro", prog_name="skerro", message="%(prog)s %(version)s")
def main():
    """Skerro cell library for IHP SG13G2: build, check and characterise cells."""
    jobs()      # a bad SKERRO_JOBS is one line before any work, in every command


@main.command()
@click.argument("cells", default="all")
def build(cells):
    """Write build/gds/CELL.gds and regenerate the CDL, LEF and Verilog views."""
    from .cellspec import select
    from .views import build_cell
    names = select(cells)
    parallel(build_cell, names, "built")


@main.command()
@click.argument("cells", default="all")
def drc(cells):
    """Kit DRC (--no_density, main and maximal decks) on each cell."""
    from .build import gds_path, build_gds
    from .cellspec import select
    from .flow.drc import drc as run_drc
    names = select(cells)

    def one(n):
        build_gds(n)
        return run_drc(gds_path(n), n)
    res = parallel(one, names, "drc")
    bad = 0
    click.echo(f"{'cell':<20} {'violations':>10}  rules")
    for n in names:
        r = res[n]
        bad += not r.clean
        click.echo(f"{n:<20} {r.total:>10}  {', '.join(f'{k}:{v}' for k, v in r.violations.items())}")
    if bad:
        raise SkerroError(f"DRC: {bad} of {len(names)} cells have violations")


@main.command()
@click.argument("cells", default="all")
def lvs(cells):
    """Kit LVS (deep) of each cell's layout against its xschem CDL."""
    from .build import gds_path, build_gds
    from .cellspec import select
    from .flow.lvs import lvs as run_lvs
    from . import CELLS_DIR
    names = select(cells)

    def one(n):
        build_gds(n)
        return run_lvs(gds_path(n), CELLS_DIR / n / f"{n}.cdl", n)
    res = parallel(one, names, "lvs")
    click.echo(f"{'cell':<20} {'verdict':<9} {'devices':>7} {'nets':>5}  problems")
    bad = 0
    for n in names:
        r = res[n]
        bad += not r.match
        click.echo(f"{n:<20} {'match' if r.match else 'MISMATCH':<9} {r.devices:>7} {r.nets:>5}  {'; '.join(r.problems[:4])}")
    if bad:
        raise SkerroError(f"LVS: {bad} of {len(names)} cells do not match")


@main.command()
@click.argument("cells", default="all")
def abut(cells):
    """Kit DRC on an abutment array of the cells among kit cells, rows flipped."""
    from .build import build_gds
    from .cellspec import select
    from .flow.abut import abutment_gds
    from .flow.drc import drc as run_drc
    names = select(cells)
    for n in names:
        build_gds(n)
    path, top = abutment_gds(names)
    r = run_drc(path, top)
    click.echo(f"abutment array {top}: {r.total} violations {r.violations or ''}")
    if not r.clean:
        raise SkerroError("abutment array is not DRC clean")


@main.command()
@click.argument("name", required=False)
@click.option("--verilog-only", is_flag=True, help="Only regenerate the block's committed Verilog.")
@click.option("--tracks", default=None, metavar="platform|techlef",
              help="Routing tracks: the ORFS platform's make_tracks.tcl as installed, or the kit tech "
                   "LEF's (default: the block's own, see `skerro block`).")
def block(name, verilog_only, tracks):
    """Route block NAME with ORFS and check it: router violations, pin access,
    placement, kit DRC and kit LVS of the merged GDS, timing and shuttle reports.
    Without NAME: list the blocks."""
    from .flow.block import BLOCKS, DEFAULT_TRACKS, TRACKS, run_block, write_verilog
    if name is None:
        if verilog_only:
            raise SkerroError("block --verilog-only: name the block (skerro block lists them)")
        for b, what in BLOCKS.items():
            click.echo(f"{b:<13} {DEFAULT_TRACKS[b]:<9} {what}")
        return
    if name not in BLOCKS:
        raise SkerroError(f"unknown block '{name}' (known: {', '.join(BLOCKS)})")
    if tracks is not None and tracks not in TRACKS:
        raise SkerroError(f"unknown track set-up '{tracks}' (known: {', '.join(TRACKS)})")
    if verilog_only:
        net = write_verilog(name)
        click.echo(f"blocks/{name}/{name}.v: {len(net.instances)} instances named in the Verilog")
        return
    r = run_block(name, progress=lambda m: click.echo(m, err=True), tracks=tracks)
    click.echo(r.report())
    if not r.clean:
        raise SkerroError(f"block {name}: {'; '.join(r.problems())}")


@main.command()
@click.argument("cells", default="all")
@click.option("--force", is_flag=True, help="Extract even when the netlist is up to date.")
def pex(cells, force):
    """Parasitic extraction (klayout-pex 2.5D, RC) into build/pex/CELL/CELL.spice."""
    from .cellspec import select
    from .flow.pex import extract
    names = select(cells)
    res = parallel(lambda n: extract(n, force=force), names, "pex")
    click.echo(f"{'cell':<20} {'devices':>7} {'R':>4} {'C':>5} {'C total fF':>10} {'time s':>7}  netlist")
    for n in names:
        r = res[n]
        click.echo(f"{n:<20} {r.devices:>7} {r.resistors:>4} {r.capacitors:>5} {r.cap_total_ff:>10.2f} "
                   f"{r.seconds:>7.1f}  {r.netlist}{'' if r.extracted else ' (up to date)'}")


@main.command()
@click.argument("cells", default="all")
@click.option("--corner", "corner_names", default="typ,slow", show_default=True,
              help="Comma list of corners: typ, slow, fast; or all.")
@click.option("--load", "load_text", default="10f", show_default=True,
              help="Capacitance on each output, SPICE units (10f, 0.02p).")
def sim(cells, corner_names, load_text):
    """ngspice on the extracted netlist at each corner, checked against the Verilog model."""
    from .cellspec import select
    from .flow.pex import spice_number
    from .sim.corners import corners
    from .sim.run import format_result, simulate
    from .char import corner_list
    names = select(cells)
    cs = corners(",".join(corner_list(corner_names)))     # 'all' as in char
    load_f = spice_number(load_text)
    if not 0 <= load_f < 1e-9:
        raise SkerroError(f"load {load_text}: expected a capacitance such as 10f")
    t0 = time.time()
    res = simulate(names, cs, load_f, progress=lambda m: click.echo(m, err=True))
    bad = []
    for n in names:
        for c in cs:
            r = res[(n, c.name)]
            click.echo(format_result(r) + "\n")
            if not r.ok:
                bad.append((f"{n} at {c.name}", r.problems[0]))
    click.echo(f"{'cell':<20} " + " ".join(f"{c.name + ' s':>8}" for c in cs) + f" {'pex s':>6}  verdict")
    for n in names:
        rs = [res[(n, c.name)] for c in cs]
        verdict = ("agrees with Verilog" if all(r.ok for r in rs) else
                   "ERROR" if any(r.error for r in rs) else "MISMATCH")
        click.echo(f"{n:<20} " + " ".join(f"{r.seconds:>8.1f}" for r in rs) + f" {rs[0].pex_seconds:>6.1f}  "
                   + verdict)
    click.echo(f"wall time {time.time() - t0:.1f} s for {len(names)} cells at {len(cs)} corners "
               f"({jobs()} jobs)")
    if bad:
        raise SkerroError(f"sim: {len(bad)} of {len(names) * len(cs)} runs failed or disagree with the "
                          f"Verilog model ({', '.join(b for b, _ in bad)}); first: {bad[0][1]}")


@main.command()
@click.argument("cells", default="all")
@click.option("--corner", "corner_name", default="all", show_default=True,
              help="typ, slow, fast or all (or a comma list).")
def char(cells, corner_name):
    """Characterise cells with ngspice on their extracted netlists and write
    lib/skerro_<corner>.lib (other cells' groups in those files are kept)."""
    from .cellspec import select
    from .char import corner_list, report, run as char_run
    corners = corner_list(corner_name)
    names = select(cells)
    res = char_run(names, corners, log=lambda m: click.echo(m, err=True))
    click.echo(report(res))


@main.command()
@click.argument("cells", default="all")
def datasheet(cells):
    """Write cells/CELL/CELL.md (one page, with schematic and layout pictures) from the Liberty files."""
    from .cellspec import select
    from .datasheet import generate
    names = select(cells)
    parallel(generate, names, "datasheet")


@main.command()
@click.argument("folder", metavar="DIR")
def export(folder):
    """Write the release set into DIR: merged skerro.lef/.gds/.v/.cdl and the three Liberty files."""
    from .export import export as run_export
    run_export(folder, log=lambda m: click.echo(m, err=True))


@main.command()
@click.option("--unmet", is_flag=True, help="Only the rows not met yet (what blocks a release).")
def targets(unmet):
    """Every promised figure (targets.toml) with its measured value (build/figures.json) and met/unmet."""
    from .targets import evaluate, table
    rows = evaluate()
    shown = [r for r in rows if not r.met] if unmet else rows
    if shown:
        click.echo(table(shown))
    n_bad = sum(not r.met for r in rows)
    click.echo(f"{len(rows) - n_bad} of {len(rows)} targets met; {n_bad} not met"
               + (" (no release while any row is not met)" if n_bad else ""))


@main.command()
@click.argument("cells", default="all")
@click.option("--corner", "corner_names", default="typ", show_default=True,
              help="Comma list of model corners: typ, slow, fast (the temperature is --temp).")
@click.option("--temp", "temp_text", default="110", show_default=True, help="Temperature, deg C.")
@click.option("--vdd", "vdd_text", default="0.8,0.9,1.0,1.1,1.2", show_default=True,
              help="Supplies for VIL and the hold test, V (0.6..1.4).")
def noise(cells, corner_names, temp_text, vdd_text):
    """Domino noise figures on the extracted netlists: K, ANI, VIL, the hold test, power (docs/noise.md)."""
    from .noise.report import cell_table
    from .noise.run import run as noise_run, settings
    s = settings(cells, corner_names, temp_text, vdd_text)
    res = noise_run(s, progress=lambda m: click.echo(m, err=True))
    for n in s.cells:
        click.echo(cell_table(res[n]) + "\n")


@main.command()
@click.argument("cells", default="all")
@click.option("--runs", "runs_text", default="100", show_default=True, help="Samples per figure (2..10000).")
@click.option("--corner", "corner_names", default="typ", show_default=True,
              help="Comma list of corners for the evaluate delay: typ, slow, fast.")
@click.option("--seed", "seed_text", default="1", show_default=True,
              help="First seed; sample k uses seed + k (reproducible).")
@click.option("--hold-runs", "hold_runs_text", default=None,
              help="Samples of the 110 C hold test per model (2..10000; default 20).")
def mc(cells, runs_text, corner_names, seed_text, hold_runs_text):
    """Monte Carlo on keeper contention (the kit's mismatch models, extracted netlists): evaluate
    delay, keeper wins, 110 C hold, sigma level and yield at 3 and 4.5 sigma (docs/mc.md)."""
    from .mc.report import cell_table
    from .mc.run import run as mc_run, settings
    s = settings(cells, corner_names, runs_text, seed_text, hold_runs_text)
    res = mc_run(s, progress=lambda m: click.echo(m, err=True))
    for n in s["cells"]:
        click.echo(cell_table(res[n]) + "\n")


@main.command()
@click.argument("cells", default="all")
@click.option("--set", "sizes", default=None,
              help="Extra points instead of the grid: DEV=W[xNF][lL],... (';' between points).")
@click.option("--quick", is_flag=True, help="Delay and energy only (skerro compare's figures).")
@click.option("--write", is_flag=True, help="Write docs/sweep.csv, docs/sweep.md and docs/sweep.png.")
def sweep(cells, sizes, quick, write):
    """Sizing sweep of the domino styles on extracted layouts (docs/sweep.md)."""
    from .domino_sweep import markdown, sweep as run_sweep
    rows = run_sweep(cells, sizes, write, quick, progress=lambda m: click.echo(m, err=True))
    click.echo(markdown(rows))


@main.command()
@click.argument("operands", nargs=-1)
@click.option("--corner", "corner_names", default="typ", show_default=True,
              help="Comma list of corners: typ, slow, fast.")
@click.option("--load", "load_text", default="10f", show_default=True,
              help="Capacitance on each output, SPICE units (10f, 0.02p).")
@click.option("--library", is_flag=True,
              help="Every Skerro cell against its nearest kit equivalent (typ, 10 fF): docs/compare.md.")
def compare(operands, corner_names, load_text, library):
    """Skerro cells, kit cells (sg13g2_*) and references beside each other, all extracted:
    area, delays, energy per event and idle cycle, leakage, input capacitance."""
    from .compare.compare import parse_load, run as compare_run
    from .compare.report import outputs, terminal
    from .sim.corners import corners
    say = lambda m: click.echo(m, err=True)
    if library:
        if operands:
            raise SkerroError("compare --library takes no operands")
        from .compare.library import write_library
        for path in write_library(progress=say):
            click.echo(f"wrote {path}")
        return
    load_f = parse_load(load_text)
    cs = [c.name for c in corners(corner_names)]
    func, ops, figs = compare_run(list(operands), ",".join(cs), load_f, progress=say)
    from .compare.library import ripple_extra
    extra = ripple_extra(ops, figs, cs)
    click.echo(terminal(func, ops, figs, cs, load_f))
    if extra:
        click.echo("\n".join(extra))
    md, png = outputs(func, ops, figs, cs, load_f, extra)
    click.echo(f"\nwrote {md} and {png}")


def _interrupted():
    """After a Ctrl-C (or SIGTERM): the child tools are ended (pool.on_interrupt),
    the pools have cancelled their jobs; remove the run directories and temp
    files of the jobs that did not finish, and leave without waiting on a
    worker thread that is still busy in Python."""
    import threading
    from .fsutil import remove_scratch
    from .pool import stop_children
    stop_children()
    deadline = time.time() + 0.5
    for t in threading.enumerate():
        if t is not threading.main_thread() and not t.daemon:
            t.join(max(0.0, deadline - time.time()))
    remove_scratch()
    click.echo("skerro: interrupted", err=True)
    sys.stdout.flush()
    sys.stderr.flush()
    os._exit(130)


def run():
    import signal
    from .pool import on_interrupt
    signal.signal(signal.SIGINT, on_interrupt)
    signal.signal(signal.SIGTERM, on_interrupt)
    try:
        main(standalone_mode=False)
    except click.exceptions.Abort:
        _interrupted()
    except click.ClickException as e:
        click.echo(f"skerro: {e.format_message()}", err=True)
        sys.exit(e.exit_code)
    except SkerroError as e:
        click.echo(f"skerro: {e}", err=True)
        sys.exit(1)
    except KeyboardInterrupt:
        _interrupted()
    except OSError as e:        # an unwritable build/ or cells/ reached outside skerro.fsutil
        click.echo(f"skerro: {e.filename + ': ' if e.filename else ''}{e.strerror or e}", err=True)
        sys.exit(1)
