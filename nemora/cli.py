# ------------------------------------------------------------------------------
# cli.py : the nemora command line
# ------------------------------------------------------------------------------

import argparse
import subprocess
import sys
import time
from pathlib import Path

from . import kit, netlist, record as records, ringcheck, sim
from .layout.plan import LayoutError

SIGNOFF_CONFIG = "signoff/{cell}.toml"


def _record(cell, folder):
    path = Path(folder) / f"{cell}.json"
    if path.is_absolute():
        try:
            path = path.relative_to(Path.cwd())
        except ValueError:
            pass
    return records.load(path)


# ------------------------------------------------------------------------------
# Subcommands
# ------------------------------------------------------------------------------

def cmd_netlist(args):
    record = _record(args.cell, args.designs)
    path = netlist.write(record, args.out, record.raw.get("sized_by"))
    print(f"wrote {path}")
    return 0


def cmd_views(args):
    from . import cosine, datasheet, schematic

    if args.cell != "cosine":
        print(f"nemora views: the views written again from a record are the cosine cell's, not {args.cell!r}; the "
              "bump's and the sine cell's come from their sizing (make bump, make sine)", file=sys.stderr)
        return 1
    try:
        written = cosine.rewrite(Path(args.root), Path(args.designs) / cosine.RECORD.name)
    except (cosine.CosineError, schematic.SchematicError, datasheet.DatasheetError, records.RecordError) as error:
        print(f"nemora views: {error}; nothing written", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


def cmd_layout(args):
    from .layout import draw, plan as plans, text

    record = _record(args.cell, args.designs)
    if args.text:
        print("\n".join(text.drawing(plans.plan(record), record)))
        return 0
    gds = draw.run_klayout(record, Path(args.out) / f"{record.cell}.gds")
    print(f"wrote {gds}")
    if args.no_check:
        return 0
    line, code = ringcheck.run(gds, record.cell)
    print(line, flush=True)
    if code:
        return code
    command = ["signoff", "run", SIGNOFF_CONFIG.format(cell=args.cell), "--only", "drc,lvs,pex"]
    print("$ " + " ".join(command), flush=True)
    try:
        return subprocess.run(command).returncode
    except FileNotFoundError:
        print("nemora: the signoff command is not on PATH", file=sys.stderr)
        return 1


def cmd_ringcheck(args):
    try:
        record = _record(args.cell, args.designs)
    except (records.RecordError, kit.KitError) as error:
        print(ringcheck.FAIL_PREFIX + str(error))
        return 2
    line, code = ringcheck.run(args.gds or ringcheck.GDS.format(top=record.cell), record.cell)
    print(line)
    return code


def cmd_char(args):
    from . import char

    processes = [name.strip() for name in args.corners.split(",") if name.strip()]
    print(f"nemora char: sweeping {args.dev} at {', '.join(processes)} on {args.jobs} workers", file=sys.stderr, flush=True)
    try:
        path = char.run(args.dev, processes, args.jobs, args.out)
    except (char.CharError, sim.SimError, kit.KitError) as error:
        print(f"nemora char: {error}; no fit file written", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


def cmd_fitcheck(args):
    from . import char, fitcheck

    devices = list(fitcheck.DEVICES) if args.dev == "all" else [args.dev]
    print(f"nemora fitcheck: correlators of {', '.join(devices)} in ngspice on {args.jobs} workers", file=sys.stderr, flush=True)
    cases = []
    try:
        if args.fits is not None and len(devices) > 1:
            raise fitcheck.FitCheckError("--fits names the file of one device, so --dev all cannot take it")
        for device in devices:
            found = fitcheck.run(args.fits, args.jobs, device)
            if len(devices) > 1:
                print(f"{device} correlator")
            for case in found:
                print(fitcheck.line(case))
            cases += found
    except (char.CharError, fitcheck.FitCheckError, sim.SimError, kit.KitError) as error:
        print(f"fitcheck: FAIL, {error}")
        return 1
    final, passed = fitcheck.verdict(cases)
    print(final)
    return 0 if passed else 1


def cmd_mc(args):
    from . import mc

    print(f"nemora mc: {args.n} samples of the {args.cell} cell at {args.corner} from seed {args.seed} on {args.jobs} "
          "workers", file=sys.stderr, flush=True)
    try:
        found = mc.run(args.cell, args.corner, args.n, args.seed, args.jobs, args.netlist, args.out)
    except (mc.MonteCarloError, sim.SimError, kit.KitError) as error:
        print(f"nemora mc: {error}", file=sys.stderr)
        return 1
    print("\n".join(found))
    return 0


def cmd_calibrate(args):
    from . import budget, calibrate, char

    if args.cell != "cosine":
        print(f"nemora calibrate: the mismatch model calibrated on samples is the cosine cell's, not {args.cell!r}",
              file=sys.stderr)
        return 1
    try:
        names = [name.strip() for name in args.corners.split(",") if name.strip()] or list(budget.corners())
        if args.draw:
            print(f"nemora calibrate: {args.n} mismatch samples a corner from seed {args.seed} on {args.record}, "
                  f"{args.jobs} at a time", file=sys.stderr, flush=True)
            for path in calibrate.run(args.record, names, args.n, args.seed, args.jobs, args.samples):
                print(f"wrote {path}", file=sys.stderr)
        print("\n".join(calibrate.check(names, args.samples)))
    except (calibrate.CalibrationError, budget.BudgetError, char.CharError, sim.SimError, kit.KitError,
            records.RecordError) as error:
        print(f"nemora calibrate: {error}", file=sys.stderr)
        return 1
    return 0


def cmd_levers(args):
    from . import budget, char, cosine, levers, search, spec

    if args.cell != "cosine":
        print(f"nemora levers: the area levers are the cosine cell's, not {args.cell!r}", file=sys.stderr)
        return 1
    if args.lower_bound:
        print(f"nemora levers: the model searched for its least gate, {args.jobs} starts at a time", file=sys.stderr,
              flush=True)
    else:
        print(f"nemora levers: each lever priced on the model and {args.n} samples a corner run on its schematic, "
              f"{args.jobs} at a time", file=sys.stderr, flush=True)
    try:
        names = [name.strip() for name in args.only.split(";") if name.strip()] if args.only else None
        if args.quad:
            prices = levers.quad_price(args.record, names)
            print("\n".join(levers.quad_lines(prices, records.load(args.record).raw["area_estimate_um2"])))
            return 0
        if args.lower_bound:
            found, gate, box = levers.lower_bound(args.jobs, names, log=lambda text: print(f"  {text}", flush=True))
            print("\n".join(levers.bound_lines(found, gate, box)))
            return 0
        results = levers.run(args.record, args.jobs, args.n, args.seed, Path(args.out), names)
    except (levers.LeverError, cosine.CosineError, cosine.SizeError, budget.BudgetError, char.CharError, spec.SpecError,
            sim.SimError, kit.KitError, records.RecordError, LayoutError, search.SearchError) as error:
        print(f"nemora levers: {error}", file=sys.stderr)
        return 1
    print("\n".join(levers.lines(results, args.n, args.seed)))
    return 0


def cmd_budget(args):
    from . import budget, char

    design = _record(args.cell, args.designs)
    try:
        names = [name.strip() for name in args.corners.split(",") if name.strip()] or list(budget.corners())
        bounds = budget.limits_of()
        for name in names:
            print(f"nemora budget: {name}, every device shifted by one sigma of VT and beta on {args.jobs} workers",
                  file=sys.stderr, flush=True)
            found = budget.run(design, name, args.jobs)
            print("\n".join(budget.lines(found, bounds, args.figure, args.most)))
            if args.mc:
                print(f"nemora budget: {name}, {args.mc} mismatch samples from seed {args.seed}", file=sys.stderr, flush=True)
                samples = budget.monte_carlo(design, name, range(args.seed, args.seed + args.mc), args.jobs)
                print("\n" + "\n".join(budget.comparison(found, samples, args.seed)))
            print()
    except (budget.BudgetError, char.CharError, sim.SimError, kit.KitError) as error:
        print(f"nemora budget: {error}", file=sys.stderr)
        return 1
    return 0


def quantity(text):
    """A number with an optional SI prefix, such as 100n or 0.25."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    body = text.strip()
    scale = scales.get(body[-1:], 1.0) if body else 1.0
    try:
        value = float(body[:-1] if scale != 1.0 else body) * scale
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number such as 0.25 or 100n") from None
    if not value > 0 or value == float("inf"):
        raise argparse.ArgumentTypeError(f"{text!r} must be above zero")
    return value


def cmd_size(args):
    if args.cell == "cosine":
        return _size_cosine(args)
    if args.cell == "sine":
        return _size_sine(args)
    from . import bump, char, datasheet, schematic, search, spec

    if args.cell != "bump":
        print(f"nemora size: the cells sized by this release are bump, sine and cosine, not {args.cell!r}; "
              "nothing written", file=sys.stderr)
        return 1
    if args.fwhm is None:
        print("nemora size: the bump needs --fwhm; nothing written", file=sys.stderr)
        return 1
    target = bump.Target(args.fwhm, args.ib, args.s)
    print(f"nemora size bump: searching the least gate area at {target.fwhm * 1e3:g} mV", file=sys.stderr, flush=True)
    try:
        fits = char.load_fits()
        conditions = spec.conditions(ib=args.ib)
        result = bump.size(target, fits, conditions)
        written = bump.write(target, result, Path(args.root))
    except (search.SearchError, bump.SizeError, bump.BumpError, spec.SpecError, char.CharError, sim.SimError,
            schematic.SchematicError, datasheet.DatasheetError, records.RecordError) as error:
        print(f"nemora size: {error}; nothing written", file=sys.stderr)
        return 1
    print("\n".join(bump.lines(target, result)))
    for path in written:
        print(f"wrote {path}")
    return 0


def _size_sine(args):
    from . import bump, char, datasheet, schematic, search, sine, spec

    if args.fwhm is None:
        print("nemora size: the sine cell needs --fwhm, the width of each lobe; nothing written", file=sys.stderr)
        return 1
    target = sine.Target(args.fwhm, args.ib, args.s)
    print(f"nemora size sine: every start searched for the least box, {args.jobs} at a time; each logs its passes",
          file=sys.stderr, flush=True)
    try:
        fits = char.load_fits()
        conditions = spec.conditions(ib=args.ib)
        result = sine.size(target, fits, conditions, spec.rows(), log=lambda text: print(f"  {text}", flush=True),
                           jobs=args.jobs)
        written = sine.write(target, result, Path(args.root))
    except (search.SearchError, sine.SizeError, sine.SineError, bump.SizeError, spec.SpecError, char.CharError,
            schematic.SchematicError, datasheet.DatasheetError, records.RecordError, LayoutError) as error:
        print(f"nemora size: {error}; nothing written", file=sys.stderr)
        return 1
    print("\n".join(sine.lines(target, result)))
    for path in written:
        print(f"wrote {path}")
    return 0


def _size_cosine(args):
    from . import budget, bump, char, cosine, datasheet, schematic, search, spec

    arrangements = [name.strip() for name in args.arrangements.split(";") if name.strip()] or None
    target = cosine.Target(args.s_bump, args.s_bias, args.ib, None if arrangements is None else tuple(arrangements))
    print(f"nemora size cosine: the given ratio first, then every start searched for the least box, {args.jobs} at a "
          "time; each logs its passes", file=sys.stderr, flush=True)
    try:
        fits = char.load_fits()
        conditions = spec.conditions(ib=args.ib)
        rows = spec.rows()
        start, report = cosine.ratio_report(target, fits, conditions)
        print("\n".join(cosine.ratio_lines(target, start, report)), flush=True)
        result = cosine.size(target, fits, conditions, rows, log=lambda text: print(f"  {text}", flush=True),
                             jobs=args.jobs, arrangements=target.arrangements)
        prediction = cosine.predicted(result, conditions, fits)
        written = cosine.write(target, result, report, prediction, Path(args.root))
    except (search.SearchError, cosine.SizeError, bump.SizeError, cosine.CosineError, budget.BudgetError,
            bump.BumpError, spec.SpecError, char.CharError, schematic.SchematicError, datasheet.DatasheetError,
            records.RecordError, LayoutError) as error:
        print(f"nemora size: {error}; nothing written", file=sys.stderr)
        return 1
    print("\n".join(cosine.lines(target, result, prediction)))
    for path in written:
        print(f"wrote {path}")
    return 0


def models():
    """{name: cell model} of the cells that the sizing and the prediction check know."""
    from . import bump, cosine, sine

    return {"bump": bump.CELL_MODEL, "sine": sine.CELL_MODEL, "cosine": cosine.CELL_MODEL}


def cmd_predict(args):
    from . import char, predict

    cell = models().get(args.cell)
    if cell is None:
        print(f"nemora predict: the prediction check covers {', '.join(models())}, not {args.cell!r}", file=sys.stderr)
        return 1
    if args.mc and not hasattr(cell, "mismatch_lines"):
        print(f"nemora predict: --mc sets a figure's spread beside mismatch samples, which the {args.cell} cell has "
              "not", file=sys.stderr)
        return 1
    record = args.record or f"designs/{args.cell}.json"
    try:
        records.load(record)
    except records.RecordError as error:
        print(f"nemora predict: {error}", file=sys.stderr)
        return 1

    print(f"nemora predict {args.cell}: ngspice at {args.corner} on {args.jobs} workers", file=sys.stderr, flush=True)

    # a failed simulation or fit is the check's own verdict, on stdout
    try:
        cases = predict.run(cell, record, args.jobs, corner=args.corner)
    except (predict.PredictError, char.CharError, sim.SimError, kit.KitError, records.RecordError) as error:
        print(f"predict: FAIL, {error}")
        return 1
    for case in cases:
        print(predict.line(cell, case))
    if args.mc:
        seeds = range(args.seed, args.seed + args.mc)
        try:
            lines = cell.mismatch_lines(record, seeds, args.jobs)
        except (predict.PredictError, *cell.errors, char.CharError, sim.SimError, records.RecordError) as error:
            print(f"predict: FAIL, {error}")
            return 1
        print("\n".join(lines))
    final, passed = predict.verdict(cases)
    print(final)
    return 0 if passed else 1


def cmd_verify(args):
    from . import verify

    if args.cell != "cosine":
        print(f"nemora verify: the verified cell is cosine, not {args.cell!r}", file=sys.stderr)
        return 1
    modes = [name for name in ("crossings", "vcm", "agreement") if getattr(args, name)]
    source = args.source or ("extracted" if args.crossings else "schematic")
    command = " ".join(["nemora verify cosine"] + (["--source", args.source] if args.source else [])
                       + (["--engine", args.engine] if args.engine != "auto" else [])
                       + (["--crossings"] if args.crossings else []) + (["--vcm", args.vcm] if args.vcm else [])
                       + (["--agreement"] if args.agreement else [])
                       + (["--sheet", args.sheet] if args.sheet != "cace/nemora_cosine.yaml" else [])
                       + (["--report", args.report] if args.report != "doc/verify_cosine.rst" else []))
    start = time.monotonic()
    try:
        if len(modes) > 1:
            raise verify.VerifyError("--crossings, --vcm and --agreement each make a run of their own")
        jobs = verify.mc.whole(args.jobs, "job count (-j)")
        points = verify.vcm_range(args.vcm) if args.vcm else None
        inputs = verify.prepare(source, args.sheet, args.record)
        verify.ensure_symbol(inputs.design)
        print(f"$ {command}", flush=True)
        log = lambda text: print(text, flush=True)
        if args.crossings:
            found, failed, outcome = verify.crossings(inputs, command, jobs, args.engine, args.report, log)
        elif points:
            held, found, outcome = verify.input_range(inputs, command, jobs, points, args.engine, args.report, log)
            failed = [] if held[0] is not None else [None]
            low, high = held[:2]
            print(f"input range: {low:g} V to {high:g} V" if low is not None else "input range: none")
        elif args.agreement:
            engines, engine_pass, compared = verify.agreement(inputs, command, jobs, report=args.report, log=log)
            for name, (gap, key) in engines.items():
                print(f"  engines  {name:20} {100 * gap:.3g} %")
            for row, ours, theirs, gap in compared:
                print(f"  signoff  {row:20} {ours:.5g} against {theirs:.5g}, {100 * gap:.3g} %")
            print(f"wrote {args.report}")
            print(f"agreement: {'PASS' if engine_pass else 'FAIL'} ({time.monotonic() - start:.0f} s)")
            return 0 if engine_pass else 1
        else:
            found, failed, outcome = verify.corners(inputs, command, jobs, args.engine, args.report, log)
    except (verify.VerifyError, verify.mc.MonteCarloError, verify.datasheet.DatasheetError, kit.KitError,
            records.RecordError) as error:
        print(f"nemora verify: {error}", file=sys.stderr)
        return 1
    if not args.vcm:
        print("\n".join(verify.figure_tables(found)))
    print(f"wrote {args.report}")
    verdict = "PASS" if not failed else "FAIL"
    print(f"verify: {verdict} with {outcome.engine} ({time.monotonic() - start:.0f} s)")
    return 0 if not failed else 1


def cmd_lef(args):
    from . import lef

    # the folder written to changes nothing in the text, so the first line leaves it out
    command = " ".join(["nemora lef", args.cell] + (["--designs", args.designs] if args.designs != "designs" else [])
                       + (["--gds", args.gds] if args.gds else []))
    try:
        record = _record(args.cell, args.designs)
        gds = Path(args.gds or lef.GDS.format(top=record.cell))
        if gds.is_absolute() and gds.is_relative_to(Path.cwd()):
            gds = gds.relative_to(Path.cwd())
        path = lef.write(record, gds, args.out, command)
    except (lef.LefError, records.RecordError) as error:
        print(f"nemora lef: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


def cmd_datasheet(args):
    from . import sheet

    if args.cell != "cosine":
        print(f"nemora datasheet: the datasheet is written for cosine only, not {args.cell!r}", file=sys.stderr)
        return 1
    try:
        written = sheet.write(args.folder, args.verify, args.out)
    except sheet.SheetError as error:
        print(f"nemora datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


def cmd_veriloga(args):
    from . import veriloga

    if args.cell != "cosine":
        print(f"nemora veriloga: the Verilog-A model is written for cosine only, not {args.cell!r}", file=sys.stderr)
        return 1
    try:
        jobs = veriloga.whole(args.jobs)
        print(f"nemora veriloga: the sweep and step benches on the schematic at every corner, {jobs} at a time, then "
              "the fit", file=sys.stderr, flush=True)
        path, errors = veriloga.write(args.record, args.out, workers=jobs, steps=args.steps)
    except (veriloga.VerilogAError, veriloga.spec.SpecError, records.RecordError) as error:
        print(f"nemora veriloga: {error}", file=sys.stderr)
        return 1
    print("largest iout error against the schematic's sweep, in % of its centre peak")
    for corner, (model, law) in errors.items():
        print(f"  {corner:10} sized model {model:6.2f} %, fitted law {law:5.2f} %")
    print(f"wrote {path}")
    return 0


def cmd_vacheck(args):
    from . import veriloga

    if args.cell != "cosine":
        print(f"nemora vacheck: the Verilog-A model is checked for cosine only, not {args.cell!r}", file=sys.stderr)
        print("veriloga: FAIL")
        return 1
    try:
        jobs = veriloga.whole(args.jobs)
        print(f"nemora vacheck: the sweep and step benches on the model and on {args.netlist} at every corner, {jobs} "
              "at a time", file=sys.stderr, flush=True)
        rows = veriloga.check(args.va, args.netlist, workers=jobs)
    except (veriloga.VerilogAError, veriloga.spec.SpecError) as error:
        print(f"nemora vacheck: {error}", file=sys.stderr)
        print("veriloga: FAIL")
        return 1
    print(f"{args.va} against {args.netlist}, limits {veriloga.LIMIT_PCT:g} % on iout and idd, "
          f"{veriloga.SETTLE_PCT:g} % on the worst step's settling")
    for row in rows:
        print(veriloga.line(row))
    final, passed = veriloga.verdict(rows)
    print(final)
    return 0 if passed else 1


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def parser():
    from . import budget

    top = argparse.ArgumentParser(prog="nemora", description="Size, draw and sign off subthreshold receptive-field cells.")
    steps = top.add_subparsers(dest="step", required=True)

    one = steps.add_parser("netlist", help="write a cell's SPICE netlist from its design record")
    one.add_argument("cell", help="the cell, such as cosine (its record is DESIGNS/CELL.json)")
    one.add_argument("--designs", default="designs", help="folder of the design records")
    one.add_argument("--out", default="cells", help="folder of the written netlist")
    one.set_defaults(run=cmd_netlist)

    one = steps.add_parser("views", help="write the cosine cell's record, netlist, schematic, symbol, testbench and "
                                         "CACE datasheet again from its record, as its sizing wrote them")
    one.add_argument("cell", help="cosine")
    one.add_argument("--designs", default="designs", help="folder of the design records")
    one.add_argument("--root", default="build/views", help="folder that gets designs/, cells/, xschem/ and cace/")
    one.set_defaults(run=cmd_views)

    one = steps.add_parser("layout", help="draw a cell's layout from its design record, then check its guard ring and run "
                                          "signoff's drc, lvs and pex")
    one.add_argument("cell", help="the cell, such as cosine (its record is DESIGNS/CELL.json)")
    one.add_argument("--designs", default="designs", help="folder of the design records")
    one.add_argument("--out", default="build/gds", help="folder of the written GDS")
    one.add_argument("--no-check", action="store_true", help="draw only; run neither the ring check nor signoff")
    one.add_argument("--text", action="store_true", help="print a text drawing of the plan with the gate share of each "
                                                        "group instead, and draw nothing")
    one.set_defaults(run=cmd_layout)

    one = steps.add_parser("ringcheck", help="check that one closed p+ guard ring, on Activ and Metal1, holds every "
                                             "device and that every n-well has an ntap on vdd")
    one.add_argument("cell", help="the cell, such as cosine (its record is DESIGNS/CELL.json)")
    one.add_argument("--designs", default="designs", help="folder of the design records")
    one.add_argument("--gds", help="the GDS file (default build/gds/ and the record's cell, such as nemora_cosine.gds)")
    one.set_defaults(run=cmd_ringcheck)

    one = steps.add_parser("char", help="sweep single devices in ngspice at the corners and fit their EKV model")
    one.add_argument("--dev", required=True, help="sg13_hv_nmos or sg13_hv_pmos")
    one.add_argument("--corners", default="tt,ss,ff", help="process corners of the kit, comma separated")
    one.add_argument("-j", "--jobs", type=int, default=sim.cores(), help="ngspice runs at a time")
    one.add_argument("--out", default="tests/cases", help="folder of the written fit file")
    one.set_defaults(run=cmd_char)

    one = steps.add_parser("fitcheck", help="check the device fits against ngspice on a current correlator")
    one.add_argument("--dev", default="sg13_hv_pmos", help="sg13_hv_pmos, sg13_hv_nmos or all")
    one.add_argument("--fits", help="fit file of the device (default its own in tests/cases)")
    one.add_argument("-j", "--jobs", type=int, default=sim.cores(), help="ngspice runs at a time")
    one.set_defaults(run=cmd_fitcheck)

    one = steps.add_parser("size", help="size a cell on the device fits: the bump for least gate area, the sine and "
                                        "cosine cells for least layout area")
    one.add_argument("cell", help="bump, sine or cosine")
    one.add_argument("--fwhm", type=quantity, help="width at half height at tt (V), such as 0.25: the bump's, or each "
                                                   "lobe's of the sine cell")
    one.add_argument("--ib", type=quantity, default=100e-9, help="tail current, such as 100n")
    one.add_argument("--s", type=quantity, default=0.5, help="correlator ratio S of the bump or the sine cell's bump")
    one.add_argument("--s-bump", type=quantity, default=0.5, help="correlator ratio S of the cosine cell's bump")
    one.add_argument("--s-bias", type=quantity, default=0.48,
                     help="the replica's S to report on before r is searched; the paper's 0.48")
    one.add_argument("--root", default=".", help="folder that holds designs/, cells/, xschem/ and cace/")
    one.add_argument("-j", "--jobs", type=int, default=sim.cores(), help="starts of the sine or cosine search at a time")
    one.add_argument("--arrangements", default="", help="the cosine cell's layout arrangements that the search may draw, "
                                                          "separated by semicolons (default every one)")
    one.set_defaults(run=cmd_size)

    one = steps.add_parser("predict", help="check the sizing model's widths and peak currents against ngspice at tt")
    one.add_argument("cell", help="bump, sine or cosine")
    one.add_argument("--record", help="design record (default designs/CELL.json)")
    one.add_argument("--corner", default="typical", help="the corner of the specification that the check runs at; "
                                                         "its 25 %% holds at typical")
    one.add_argument("--mc", type=int, default=0, help="also set the model's spread of the bump's peak or the sine "
                                                      "cell's zero crossing beside this many mismatch samples")
    one.add_argument("--seed", type=int, default=1, help="seed of the first mismatch sample")
    one.add_argument("-j", "--jobs", type=int, default=sim.cores(), help="ngspice runs at a time")
    one.set_defaults(run=cmd_predict)

    one = steps.add_parser("budget", help="rank each device's share of the mismatch spread of r, centre and surround")
    one.add_argument("cell", help="the cell, such as cosine (its record is DESIGNS/CELL.json)")
    one.add_argument("--designs", default="designs", help="folder of the design records")
    one.add_argument("--corners", default="", help="corners of the specification, such as slow_cold,fast_hot (default every one)")
    one.add_argument("--figure", default="surround_pct", choices=budget.FIGURES,
                     help="the figure whose contributors are ranked")
    one.add_argument("--most", type=int, default=12, help="contributors listed")
    one.add_argument("--mc", type=int, default=0, help="also run this many mismatch samples and compare their spread")
    one.add_argument("--seed", type=int, default=1, help="seed of the first mismatch sample")
    one.add_argument("-j", "--jobs", type=int, default=sim.cores(), help="ngspice runs at a time")
    one.set_defaults(run=cmd_budget)

    one = steps.add_parser("calibrate", help="set the sizing model's mean, sigma and 3 sigma bound of each mismatch "
                                             "figure beside samples of the schematic")
    one.add_argument("cell", help="cosine")
    one.add_argument("--samples", default="tests/cases/calibration",
                     help="folder of the sample files, one a corner, each naming the record it was drawn on")
    one.add_argument("--corners", default="", help="corners of the specification, such as slow_cold,fast_hot "
                                                   "(default every one)")
    one.add_argument("--run", dest="draw", action="store_true", help="draw the samples first and write their files")
    one.add_argument("--record", default="tests/cases/calibration/cosine.json",
                     help="the design record that --run draws the samples on")
    one.add_argument("-n", type=int, default=200, help="mismatch samples a corner, with --run")
    one.add_argument("--seed", type=int, default=3001, help="seed of the first sample, with --run")
    one.add_argument("-j", "--jobs", type=int, default=sim.cores(), help="ngspice runs at a time")
    one.set_defaults(run=cmd_calibrate)

    one = steps.add_parser("levers", help="price each area lever of the cosine cell on the model and measure it on "
                                          "mismatch samples of its schematic")
    one.add_argument("cell", help="cosine")
    one.add_argument("--record", default="designs/cosine.json", help="the design record whose sizes the levers move")
    one.add_argument("--only", default="", help="levers by name, separated by semicolons (default every one), or "
                                                "with --lower-bound the starts of the search")
    one.add_argument("--lower-bound", action="store_true", help="search the model for the least gate instead, with "
                                                               "the sizing's constraints and starts")
    one.add_argument("--quad", action="store_true", help="price the input pair as a common-centroid quad instead, "
                                                        "in box and offset, in the arrangements named by --only "
                                                        "(default the record's and every turned one)")
    one.add_argument("-n", type=int, default=40, help="mismatch samples a corner")
    one.add_argument("--seed", type=int, default=5001, help="seed of the first sample")
    one.add_argument("--out", default="build/levers", help="folder of the candidates' design records")
    one.add_argument("-j", "--jobs", type=int, default=sim.cores(), help="ngspice runs at a time")
    one.set_defaults(run=cmd_levers)

    one = steps.add_parser("mc", help="count the mismatch samples of the extracted cell outside each profile row")
    one.add_argument("cell", help="the cell, such as cosine (its rows are signoff/CELL.limits.toml)")
    one.add_argument("--corner", required=True, help="a corner of signoff/CELL.limits.toml")
    one.add_argument("-n", default="40", help="mismatch samples")
    one.add_argument("--seed", default="1001", help="seed of the first sample; the others follow it")
    one.add_argument("-j", "--jobs", default=str(sim.cores()), help="ngspice runs at a time")
    one.add_argument("--netlist", help="the cell's netlist (default build/extracted/nemora_CELL.spice)")
    one.add_argument("--out", default="build/mc", help="folder of the runs, one folder a sample")
    one.set_defaults(run=cmd_mc)

    one = steps.add_parser("verify", help="characterise the cosine cell with CACE, or plain ngspice where CACE "
                                          "cannot run, at every corner and over the datasheet's mismatch seeds")
    one.add_argument("cell", help="cosine")
    one.add_argument("--source", choices=["schematic", "extracted"],
                     help="the netlist simulated: cells/ or the one that `signoff extract` writes (default schematic, "
                          "extracted for --crossings)")
    one.add_argument("--engine", default="auto", choices=["auto", "cace", "ngspice"],
                     help="auto runs CACE and falls back to plain ngspice where CACE cannot run")
    one.add_argument("--crossings", action="store_true", help="run each bench once at every crossing of the ranges")
    one.add_argument("--vcm", help="sweep vcm, vc and vdc together at typical, FIRST:LAST:STEP in volts, such as "
                                   "0.9:2.1:0.1, and report the range where every row holds")
    one.add_argument("--agreement", action="store_true",
                     help="set CACE beside plain ngspice at typical, and the extracted netlist beside signoff's run")
    one.add_argument("--sheet", default="cace/nemora_cosine.yaml", help="the CACE datasheet")
    one.add_argument("--record", default="designs/cosine.json", help="the design record")
    one.add_argument("--report", default="doc/verify_cosine.rst", help="the report, whose section of this run is "
                                                                        "rewritten")
    one.add_argument("-j", "--jobs", default=str(sim.cores()), help="ngspice runs at a time")
    one.set_defaults(run=cmd_verify)

    one = steps.add_parser("lef", help="write the LEF abstract of a cell's drawn GDS: its size, a pin on each labelled "
                                       "pin shape and the rest of its metal as obstructions")
    one.add_argument("cell", help="the cell, such as cosine (its record is DESIGNS/CELL.json)")
    one.add_argument("--designs", default="designs", help="folder of the design records")
    one.add_argument("--gds", help="the GDS file (default build/gds/ and the record's cell, such as nemora_cosine.gds)")
    one.add_argument("--out", default="lef", help="folder of the LEF file")
    one.set_defaults(run=cmd_lef)

    one = steps.add_parser("datasheet", help="write a cell's datasheet and its plots from signoff's whole run and the "
                                             "input range of its verification report")
    one.add_argument("cell", help="cosine")
    one.add_argument("--run", dest="folder", default="build/signoff/cosine", help="folder of signoff's whole run")
    one.add_argument("--verify", default="doc/verify_cosine.rst", help="the verification report, whose range "
                                                                        "section is plotted")
    one.add_argument("--out", default="doc", help="folder of the datasheet; its plots go in OUT/nemora_cosine")
    one.set_defaults(run=cmd_datasheet)

    one = steps.add_parser("veriloga", help="fit the cell's behavioural law to the schematic's DC sweep at every corner "
                                            "and write its Verilog-A model")
    one.add_argument("cell", help="cosine")
    one.add_argument("--record", default="designs/cosine.json", help="the design record")
    one.add_argument("--out", default="veriloga", help="folder of the model")
    one.add_argument("--steps", help="a netlist whose step bench gives the pole in place of the schematic's, such as "
                                     "build/extracted/nemora_cosine.spice")
    one.add_argument("-j", "--jobs", default=str(sim.cores()), help="ngspice runs at a time")
    one.set_defaults(run=cmd_veriloga)

    one = steps.add_parser("vacheck", help="compile the Verilog-A model with OpenVAF and check its DC sweep against the "
                                           "extracted netlist at every corner")
    one.add_argument("cell", help="cosine")
    one.add_argument("--va", default="veriloga/nemora_cosine.va", help="the Verilog-A model")
    one.add_argument("--netlist", default="build/extracted/nemora_cosine.spice",
                     help="the reference netlist, written by `signoff extract signoff/cosine.toml`")
    one.add_argument("-j", "--jobs", default=str(sim.cores()), help="ngspice runs at a time")
    one.set_defaults(run=cmd_vacheck)

    # each command's own help opens with its line of the list
    for action in steps._choices_actions:
        steps.choices[action.dest].description = action.help
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.run(args)
    except (records.RecordError, LayoutError, kit.KitError) as error:
        print(f"nemora: {error}", file=sys.stderr)
        return 2
    except RuntimeError as error:
        print(f"nemora: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
