"""The `skerro` command."""
from __future__ import annotations

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import click

from .errors import SkerroError


def jobs() -> int:
    return max(1, int(os.environ.get("SKERRO_JOBS", os.cpu_count() or 1)))


def parallel(fn, names, label):
    """Run fn over names on all cores, printing one progress line per cell."""
    out = {}
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        futs = {n: pool.submit(fn, n) for n in names}
        for k, n in enumerate(names, 1):
            out[n] = futs[n].result()
            click.echo(f"[{k}/{len(names)}] {label} {n} ({time.time() - t0:.0f} s)", err=True)
    return out


@click.group()
def main():
    """Skerro cell library for IHP SG13G2: build, check and characterise cells."""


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


def run():
    try:
        main(standalone_mode=False)
    except click.exceptions.Abort:
        click.echo("skerro: aborted", err=True)
        sys.exit(130)
    except click.ClickException as e:
        click.echo(f"skerro: {e.format_message()}", err=True)
        sys.exit(e.exit_code)
    except SkerroError as e:
        click.echo(f"skerro: {e}", err=True)
        sys.exit(1)
    except KeyboardInterrupt:
        sys.exit(130)
