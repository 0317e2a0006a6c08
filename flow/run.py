#!/usr/bin/env python3
"""The logic block through the kit's stock OpenROAD flow, then its routed generator in ngspice.

1. Runs OpenROAD-flow-scripts' own Makefile ($FLOW_HOME, platform sky130hd) on
   logic/sdm_logic.sv with flow/config.mk and flow/constraint.sdc, synthesis to the final routed
   ODB/GDS, afresh in its own WORK_HOME ($SIGNOFF_DIR/flow/orfs under signoff, else
   build/flow/orfs), two OpenROAD threads. Three Tcl hooks written here: Yosys drops the RTL's
   dont_touch attribute, the floorplan marks the generator's cells and nets dont_touch, and the
   CTS step builds no tree. The final netlist must hold every generator cell with its cell type
   and nothing inserted on its nets. Prints:
     route_violations  DRC violations after detailed routing plus antenna nets (the flow's
                       metrics of its route stage)
     setup_slack_ns, hold_slack_ns  worst over the slow and fast Liberty corners, 5 % derate,
                       timed one corner at a time on the flow's final ODB, SDC and SPEF (the
                       flow's own two-corner figures, printed as flow_report_*, mix corners)
2. Turns the final Verilog into a SPICE subcircuit of the kit's hd cells, each net with its
   extracted wire capacitance from the flow's SPEF (lumped to vss), loads it with the real int1,
   int2 and comp blocks (comp clocked by pc), and simulates ten clocks at ff_cold (flow/gap.sp);
   prints the least phase gap gap_min_ns and the four gaps of which it is the least, and pc's
   least lead before p1's rise (pc_lead_ns) and least lag after p2d's fall (pc_lag_ns).
Exits non-zero when a step, a report or a figure is missing.
"""
import os, re, subprocess, sys, time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), '..'))
sys.path.insert(0, ROOT)
from flow.orfs import Flow  # noqa: E402
from sdm import decks  # noqa: E402  (the kit's hd cell subcircuits)
from sdm import hd_cells  # noqa: E402  (the logic's cells, extracted from the kit's layouts)
from sdm.spectrum import RecordError  # noqa: E402
WORK = os.path.abspath(os.path.join(os.environ['SIGNOFF_DIR'], 'flow') if os.environ.get('SIGNOFF_DIR')
                       else os.path.join(ROOT, 'build', 'flow'))
FLOW = Flow('sdm_logic', os.path.join(ROOT, 'flow', 'config.mk'), WORK, 'flow')
PDK = os.environ['PDK_ROOT']
RES = FLOW.results

# The generator and its drivers (logic/sdm_logic.sv): instance -> cell. Their delays are the
# design, so the flow may neither resize, merge nor buffer them.
GEN = {**{f'xl{i}': 'dlygate4sd3_1' for i in (1, 3, 4, 5, 6)}, 'xl2': 'dlygate4sd1_1', 'xlc': 'dlygate4sd1_1',
       'xg1': 'nand2_1', 'xg1d': 'nand2_1', 'xg2': 'nor2_1', 'xg2d': 'nor2_1',
       'xp1': 'inv_4', 'xq1': 'inv_1', 'xp1b': 'inv_4', 'xp1d': 'inv_4', 'xq1d': 'inv_1',
       'xp1db': 'inv_4', 'xq2': 'inv_1', 'xp2': 'inv_4', 'xp2b': 'inv_4', 'xq2d': 'inv_1',
       'xp2d': 'inv_4', 'xp2db': 'inv_4', 'xr1': 'inv_2', 'xr2': 'inv_1', 'xr3': 'inv_2',
       'xgc': 'nand2_1', 'xpc': 'inv_1'}
# Their nets, each with the set of (instance, pin) it must connect in the final netlist.
GEN_NETS = {
    'clk': {('xl1', 'A'), ('xg1', 'A'), ('xg2', 'A'), ('xgc', 'A')}, 'l1': {('xl1', 'X'), ('xl2', 'A')},
    'd1': {('xl2', 'X'), ('xl3', 'A'), ('xg1d', 'A'), ('xg2d', 'A')},
    'l3': {('xl3', 'X'), ('xl4', 'A'), ('xlc', 'A')}, 'l4': {('xl4', 'X'), ('xl5', 'A')},
    'l5': {('xl5', 'X'), ('xl6', 'A')},
    'd2': {('xl6', 'X'), ('xg1', 'B'), ('xg1d', 'B'), ('xg2', 'B'), ('xg2d', 'B')},
    'g1b': {('xg1', 'Y'), ('xp1', 'A'), ('xq1', 'A')}, 'g1db': {('xg1d', 'Y'), ('xp1d', 'A'), ('xq1d', 'A')},
    'g2': {('xg2', 'Y'), ('xq2', 'A'), ('xp2b', 'A')}, 'g2d': {('xg2d', 'Y'), ('xq2d', 'A'), ('xp2db', 'A')},
    'h1': {('xq1', 'Y'), ('xp1b', 'A')}, 'h1d': {('xq1d', 'Y'), ('xp1db', 'A')},
    'h2': {('xq2', 'Y'), ('xp2', 'A')}, 'h2d': {('xq2d', 'Y'), ('xp2d', 'A')},
    'p1': {('xp1', 'Y')}, 'p1b': {('xp1b', 'Y')}, 'p1d': {('xp1d', 'Y')}, 'p1db': {('xp1db', 'Y')},
    'p2': {('xp2', 'Y')}, 'p2b': {('xp2b', 'Y')}, 'p2d': {('xp2d', 'Y')}, 'p2db': {('xp2db', 'Y')},
    'q': {('xr1', 'A'), ('xr2', 'A')}, 'qb': {('xr2', 'Y'), ('xr3', 'A')},
    'rst': {('xr1', 'Y')}, 'rstb': {('xr3', 'Y')},
    'lc': {('xlc', 'X'), ('xgc', 'B')}, 'gcb': {('xgc', 'Y'), ('xpc', 'A')}, 'pc': {('xpc', 'Y')}}
# Nets on which a flop's pin hangs too (g1b, g2 clock the flops; q is the release flop's Q).
FLOP_NETS = {'g1b', 'g2', 'q'}


fail = FLOW.fail


def run_flow():
    os.makedirs(WORK, exist_ok=True)
    hook = os.path.join(WORK, 'dont_touch.tcl')
    with open(hook, 'w') as f:
        f.write('# written by flow/run.py: the generator keeps its cells and nets\n')
        f.write(f'set_dont_touch [get_cells {{{" ".join(sorted(GEN))}}}]\n')
        f.write(f'set_dont_touch [get_nets {{{" ".join(sorted(GEN_NETS))}}}]\n')
    # OpenROAD's Verilog reader takes attribute values for integers and stops at the RTL's
    # dont_touch = "true" (link_design: 'stoi'): Yosys drops the attribute after reading the
    # RTL, and the floorplan hook above marks the same cells (and their nets) in the database.
    canon = os.path.join(WORK, 'canonicalize.tcl')
    with open(canon, 'w') as f:
        f.write('# written by flow/run.py\nsetattr -unset dont_touch a:dont_touch\n')
    # The flops are clocked by the generator's own gates (g1b, g2), one flop each: there is no
    # tree to build, and TritonCTS, walking clk through the delay line, crashes (signal 11 at
    # net d2, in separateMacroRegSinks). The step only propagates the clocks, as a built tree
    # would, and keeps its placement and repair.
    nocts = os.path.join(WORK, 'no_cts.tcl')
    with open(nocts, 'w') as f:
        f.write('# written by flow/run.py: no clock tree (generator clocks, one flop each)\n'
                'proc clock_tree_synthesis {args} {\n'
                '  puts "clock_tree_synthesis: not run (flow/run.py)"\n'
                '  set_propagated_clock [all_clocks]\n}\n')
    FLOW.run(f'PRE_FLOORPLAN_TCL={hook}', f'SYNTH_CANONICALIZE_TCL={canon}', f'PRE_CTS_TCL={nocts}')


def read_netlist():
    """Final Verilog -> {instance: (cell, {pin: net})} (flat, one module)."""
    p = os.path.join(RES, '6_final.v')
    if not os.path.exists(p):
        fail(f'missing {p}')
    text = re.sub(r'//.*', '', open(p).read())
    insts = {}
    for m in re.finditer(r'\b(sky130_fd_sc_hd__\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;', text, re.S):
        pins = dict(re.findall(r'\.(\w+)\s*\(\s*(\\?[\w\[\]\.$]+)\s*\)', m.group(3)))
        insts[m.group(2).lstrip('\\')] = (m.group(1), pins)
    return insts


def check_generator(insts):
    bad = []
    for name, cell in GEN.items():
        if name not in insts:
            bad.append(f'{name} missing')
        elif insts[name][0] != 'sky130_fd_sc_hd__' + cell:
            bad.append(f'{name} is {insts[name][0]}, not {cell}')
    if not bad:
        on = {}
        for name, (cell, pins) in insts.items():
            for pin, net in pins.items():
                on.setdefault(net, set()).add((name, pin))
        for net, want in GEN_NETS.items():
            got = on.get(net, set())
            extra = {ip for ip in got - want if not (net in FLOP_NETS and insts[ip[0]][0].startswith('sky130_fd_sc_hd__df'))}
            if not want <= got or extra:
                bad.append(f'net {net}: {sorted(got)}')
    if bad:
        fail('generator changed by the flow: ' + '; '.join(bad))
    print(f'generator_cells_kept = {len(GEN)}')


KIT_CELLS = decks.KIT_CELLS
NGSPICE = os.path.join(PDK, 'sky130A', 'libs.tech', 'ngspice')
PORTS = 'vdd vss clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db rst rstb y dout pc'.split()
POWER = {'VPWR': 'vdd', 'VPB': 'vdd', 'VGND': 'vss', 'VNB': 'vss'}


def node(name):
    """A Verilog/SPEF net name as a SPICE node ($, \\ and the like out)."""
    n = name.lstrip('\\')
    return n if re.fullmatch(r'[A-Za-z]\w*', n) else 'n_' + re.sub(r'\W', '_', n)


def models_ff_cold(path):
    """ff_cold as the lock defines it (process ff, res and cap low, 1.9 V, -40 C). signoff gives a
    command bench that has no_corners only the corner it is run at (tt), so the flow builds this
    corner itself: the kit's ngspice section 'ff' of sky130.lib.spice, inlined with absolute paths
    (a .lib call reads the whole file, 12 s), its typical R and C files swapped for the low ones."""
    lib = open(os.path.join(NGSPICE, 'sky130.lib.spice')).read()
    sec = re.search(r'^\.lib ff\n(.*?)^\.endl ff', lib, re.S | re.M)
    if not sec:
        fail('no section ff in sky130.lib.spice')
    lines = ['* ff_cold: section ff of sky130.lib.spice, R and C low (flow/run.py)']
    for ln in sec.group(1).splitlines():
        m = re.match(r'\.include\s+"?([^"\s]+)"?', ln)
        if m:
            f = m.group(1).replace('res_typical__cap_typical', 'res_low__cap_low')
            ln = f'.include "{os.path.join(NGSPICE, f)}"'
        lines.append(ln)
    lines += ['.temp -40', '.param vdd=1.9 vcm=0.9 vrefp=1.4 vrefn=0.4 ibias=10e-6']
    open(path, 'w').write('\n'.join(lines) + '\n')


def routed_subckt(insts, path):
    """logic_routed: the final netlist's cells, each net with its SPEF capacitance lumped to vss."""
    spef = open(os.path.join(RES, '6_final.spef')).read()
    unit = re.search(r'^\*C_UNIT\s+(\S+)\s+(\w+)', spef, re.M)
    if not unit:
        fail('SPEF has no *C_UNIT')
    scale = float(unit.group(1)) * {'PF': 1e-12, 'FF': 1e-15}[unit.group(2).upper()]
    names = dict(re.findall(r'^(\*\d+)\s+(\S+)', spef.split('*PORTS')[0].split('*NAME_MAP')[-1], re.M))
    caps = {node(names.get(k, k)): float(c) * scale
            for k, c in re.findall(r'^\*D_NET\s+(\S+)\s+(\S+)', spef, re.M)}
    pins = {}
    for ln in open(KIT_CELLS).read().splitlines():
        if ln.lower().startswith('.subckt sky130_fd_sc_hd__'):
            pins[ln.split()[1]] = ln.split()[2:]
    lines = ['* logic_routed: 6_final.v of the flow (flow/run.py); hd cells, wire C from 6_final.spef',
             '.subckt logic_routed ' + ' '.join(PORTS)]
    nets, free = set(), 0
    for name, (cell, conn) in sorted(insts.items()):
        if cell not in pins:
            fail(f'{cell} has no subcircuit in the kit')
        args = []
        for p in pins[cell]:
            if p in POWER:
                args.append(POWER[p])
            elif p in conn:
                args.append(node(conn[p]))
                nets.add(node(conn[p]))
            else:
                free += 1
                args.append(f'nc{free}')
        lines.append(f'x{node(name)} {" ".join(args)} {cell}')
    missing = nets - set(caps)
    if missing:
        fail(f'nets without SPEF capacitance: {sorted(missing)}')
    for i, n in enumerate(sorted(nets)):
        lines.append(f'cw{i} {n} vss {caps[n]:.4g}')
    lines.append('.ends logic_routed')
    open(path, 'w').write('\n'.join(lines) + '\n')
    print(f'routed_wire_cap_ff = {sum(caps[n] for n in nets) * 1e15:.2f}')
    return {c for c, _ in insts.values()}


def simulate_gaps(insts):
    run = os.path.join(WORK, 'gap')
    os.makedirs(run, exist_ok=True)
    models_ff_cold(os.path.join(run, 'models.spice'))
    used = routed_subckt(insts, os.path.join(run, 'logic_routed.spice'))
    used |= {'sky130_fd_sc_hd__buf_1', 'sky130_fd_sc_hd__buf_2'}        # the bench's drivers
    net = os.environ.get('SIGNOFF_NETLIST')
    blocks = [f'.include "{net}"'] if net else [
        f'.include "{ROOT}/netlist/{c}.spice"' for c in ('bias', 'ota1', 'int1_caps', 'ota2', 'int2_caps', 'comp')]
    blocks += [f'.include "{ROOT}/netlist/{c}.spice"' for c in ('int1', 'int2')]
    # the logic's cells as Magic extracts them (build/hd_cells, make hd-cells; signoff's netlist
    # holds them only where the bench lists logic); other cells, such as the bench's drivers,
    # come from the kit as they are
    hd_path = hd_cells.OUT
    if not hd_path.is_file():
        fail(f'no {hd_path}: make hd-cells')
    have = decks.hd_defined(open(net).read()) if net else set()
    hd = decks.hd_defined(hd_path.read_text())
    if not hd <= have:
        if have & hd:
            fail(f'the netlist holds some of the cells of {hd_path} but not all: {sorted(hd - have)}')
        blocks.insert(0, f'.include "{hd_path}"')
        have |= hd
    open(os.path.join(run, 'blocks.spice'), 'w').write('\n'.join(blocks) + '\n')
    try:
        cells = decks.kit_cells(used - have)
    except RecordError as e:
        fail(str(e))
    open(os.path.join(run, 'cells.spice'), 'w').write('\n'.join(cells) + '\n')
    open(os.path.join(run, '.spiceinit'), 'w').write('set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n')
    open(os.path.join(run, 'gap.sp'), 'w').write(open(os.path.join(ROOT, 'flow', 'gap.sp')).read())
    print('gap_loads: ' + ('signoff netlist (drawn leaves extracted)' if net else 'netlist/ schematics'))
    t0 = time.time()
    r = subprocess.run(['ngspice', '-b', 'gap.sp'], cwd=run, capture_output=True, text=True)
    open(os.path.join(run, 'gap.log'), 'w').write(r.stdout + r.stderr)
    print(f'gap_sim_s = {time.time() - t0:.1f}')
    figs = dict(re.findall(r'^(\w+_ns) = (\S+)', r.stdout, re.M))
    needed = ('gap_min_ns', 'pc_lead_ns', 'pc_lag_ns')
    if r.returncode or any(k not in figs for k in needed) or re.search(r'^Error', r.stdout + r.stderr, re.M):
        fail(f'gap simulation failed (see {run}/gap.log)')
    for k, v in figs.items():
        print(f'{k} = {float(v):.3f}')


if __name__ == '__main__':
    if '--no-flow' not in sys.argv:
        run_flow()
    FLOW.route_figures()
    FLOW.corner_slacks()
    insts = read_netlist()
    check_generator(insts)
    simulate_gaps(insts)
