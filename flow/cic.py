#!/usr/bin/env python3
import os, re, subprocess, sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), '..'))
sys.path.insert(0, ROOT)
from flow.orfs import Flow, PDK  # noqa: E402

WORK = os.path.abspath(os.path.join(os.environ['SIGNOFF_DIR'], 'cic_flow') if os.environ.get('SIGNOFF_DIR')
                       else os.path.join(ROOT, 'build', 'cic_flow'))
FLOW = Flow('cic_iq', os.path.join(ROOT, 'flow', 'cic_config.mk'), WORK, 'cic_flow')
fail = FLOW.fail
HD_VERILOG = os.path.join(PDK, 'sky130A', 'libs.ref', 'sky130_fd_sc_hd', 'verilog')
PARAMS = 'tests/cases/model_ideal.params'
GROUPS = ('Sequential', 'Combinational', 'Clock')
TT_LIB = os.path.join(PDK, 'sky130A', 'libs.ref', 'sky130_fd_sc_hd', 'lib', 'sky130_fd_sc_hd__tt_025C_1v80.lib')
VCD_FROM, VCD_CYCLES = 1000, 4096        # a window of the sine record, the first in the trace


def area(final):
    # The final stage writes finish__design__instance__area twice, first with the fill cells.
    print(f'area_um2 = {FLOW.metric(final, "finish__design__instance__area__stdcell"):.1f}')
    print(f'core_area_um2 = {FLOW.metric(final, "finish__design__core__area"):.1f}')
    print(f'die_area_um2 = {FLOW.metric(final, "finish__design__die__area"):.1f}')
    print(f'utilization = {FLOW.metric(final, "finish__design__instance__utilization"):.3f}')


def power_rows(text):
    """One report_power table: group -> total in uW."""
    return {name: float(total) * 1e6
            for name, total in re.findall(r'^(\w+)\s+\S+\s+\S+\s+\S+\s+(\S+)\s+\S+%$', text, re.M)}


def power():
    """The final report's power table at each corner, in uW, and its groups at the worse corner.
    No activity is annotated, so OpenSTA's defaults hold: every clock net toggles twice a clk
    period, the gated word clock included although it pulses once in four, and each input 0.1
    times a period. The densities add up through the adders, whose sums reach 2 to 4
    transitions a period, so the estimate is pessimistic for this block."""
    path = os.path.join(FLOW.reports, '6_finish.rpt')
    if not os.path.exists(path):
        fail(f'missing report {path}')
    text = open(path).read()
    section = re.search(r'^finish report_power\n-+\n(.*?)(?:^=====|\Z)', text, re.S | re.M)
    if not section:
        fail(f'{path} has no report_power section')
    tables = {}
    for corner, body in re.findall(r'^Corner: (\w+)\n(.*?)(?=^Corner: |\Z)', section.group(1), re.S | re.M):
        rows = power_rows(body)
        if any(g not in rows for g in GROUPS + ('Total',)):
            fail(f'power table of corner {corner} in {path} unparsed')
        tables[corner] = rows
    if set(tables) != {'slow', 'fast'}:
        fail(f'{path} has power tables for {sorted(tables)}, not slow and fast')
    for corner in ('slow', 'fast'):
        print(f'power_{corner}_uw = {tables[corner]["Total"]:.1f}')
    worst = max(tables, key=lambda c: tables[c]['Total'])
    for group in GROUPS:
        print(f'power_{group.lower()}_uw = {tables[worst][group]:.1f}')
    print(f'power_uw = {tables[worst]["Total"]:.1f}')


def run(cmd, log, **kw):
    r = subprocess.run(cmd, capture_output=True, text=True, **kw)
    open(log, 'w').write(r.stdout + r.stderr)
    if r.returncode:
        fail(f'{" ".join(cmd[:2])} exited {r.returncode} (see {log})')
    return r.stdout


def gate_check():
    """The RTL bench writes its trace, and the routed netlist, with the kit's zero-delay cell
    models, must give the same valid and words at every clk rise."""
    build = os.path.join(WORK, 'logic')
    run(['make', '-f', 'logic/logic.mk', f'LOGIC_BUILD={build}', 'cic-tb-bin'],
        os.path.join(WORK, 'cic_tb_build.log'), cwd=ROOT)

    trace = os.path.join(WORK, 'cic_trace.txt')
    if os.path.exists(trace):
        os.remove(trace)
    out = run([os.path.join(build, 'cic_tb'), f'+params={PARAMS}', f'+trace={trace}'],
              os.path.join(WORK, 'cic_tb.log'), cwd=ROOT)
    if not re.search(r'^failures = \d+$', out, re.M) or not os.path.exists(trace):
        fail(f'cic_tb did not reach its end (see {WORK}/cic_tb.log)')
    lines = sum(1 for _ in open(trace))

    netlist = os.path.join(FLOW.results, '6_final.v')
    if not os.path.exists(netlist):
        fail(f'missing {netlist}')
    vvp = os.path.join(WORK, 'cic_gate.vvp')
    run(['iverilog', '-g2012', '-Ttyp', '-o', vvp, os.path.join(HD_VERILOG, 'primitives.v'),
         os.path.join(HD_VERILOG, 'sky130_fd_sc_hd.v'), netlist,
         os.path.join(ROOT, 'logic', 'tb', 'cic_gate_tb.sv')], os.path.join(WORK, 'cic_gate_build.log'))
    vcd = os.path.join(WORK, 'cic_sine.vcd')
    out = run(['vvp', '-n', vvp, f'+trace={trace}', f'+vcd={vcd}', f'+vcd_from={VCD_FROM}',
               f'+vcd_cycles={VCD_CYCLES}'], os.path.join(WORK, 'cic_gate.log'))
    compared = re.search(r'^cycles_compared = (\d+)$', out, re.M)
    mismatches = re.search(r'^gate_mismatches = (\d+)$', out, re.M)
    if not compared or not mismatches:
        fail(f'gate simulation gave no figures (see {WORK}/cic_gate.log)')
    if int(compared.group(1)) != lines:
        fail(f'gate simulation compared {compared.group(1)} cycles of the trace\'s {lines}')
    print(f'cycles_compared = {compared.group(1)}')
    print(f'gate_mismatches = {mismatches.group(1)}')
    return vcd


POWER_TCL = """read_liberty {lib}
read_db {res}/6_final.odb
read_sdc {res}/6_final.sdc
read_spef {res}/6_final.spef
set_propagated_clock [all_clocks]
read_vcd -scope cic_gate_tb/dut {vcd}
report_power -digits 4
"""


def simulated_power(vcd):
    """OpenSTA's power of the routed pair at tt (1.8 V, 25 C) with the activity of the routed
    netlist's own replay over 4096 clocks of the sine record: the gated word clock pulses once
    in four clocks there and the adders toggle as the bitstreams make them, where the flow's
    default activity counts the word clock at the full rate."""
    if not os.path.exists(vcd):
        fail(f'missing {vcd}')
    tcl = os.path.join(WORK, 'power_tt.tcl')
    open(tcl, 'w').write(POWER_TCL.format(lib=TT_LIB, res=FLOW.results, vcd=vcd))
    out = run(['openroad', '-exit', '-no_init', '-threads', '2', tcl], os.path.join(WORK, 'power_tt.log'))
    annotated = re.search(r'^Annotated (\d+) pin activities', out, re.M)
    if not annotated or int(annotated.group(1)) == 0:
        fail(f'no activity read from {vcd} (see {WORK}/power_tt.log)')
    rows = power_rows(out)
    if any(g not in rows for g in GROUPS + ('Total',)):
        fail(f'power report at tt unparsed (see {WORK}/power_tt.log)')
    for group in GROUPS:
        print(f'power_tt_{group.lower()}_uw = {rows[group]:.1f}')
    print(f'power_tt_uw = {rows["Total"]:.1f}')


# Every figure comes from a report or a log of this run; a missing one exits non-zero.
if __name__ == '__main__':
    os.makedirs(WORK, exist_ok=True)
    if '--no-flow' not in sys.argv:
        FLOW.run()
    final = FLOW.route_figures()
    FLOW.corner_slacks()
    area(final)
    power()
    simulated_power(gate_check())
