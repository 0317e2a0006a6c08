import json, os, re, shutil, subprocess, sys, time

FLOW_HOME = os.environ['FLOW_HOME']
PDK = os.environ['PDK_ROOT']
LIBDIR = os.path.join(PDK, 'sky130A', 'libs.ref', 'sky130_fd_sc_hd', 'lib')

STA_TCL = """read_liberty {lib}
read_db {res}/6_final.odb
read_sdc {res}/6_final.sdc
read_spef {res}/6_final.spef
set_propagated_clock [all_clocks]
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded > {rep}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded >> {rep}
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
"""


class Flow:
    """A design config run in its own WORK_HOME (work/orfs), platform sky130hd."""

    def __init__(self, design, config, work, tag):
        self.config = config
        self.work = os.path.abspath(work)      # make runs in FLOW_HOME: a relative path would land there
        self.tag = tag
        self.orfs = os.path.join(self.work, 'orfs')
        self.results = os.path.join(self.orfs, 'results', 'sky130hd', design, 'base')
        self.reports = os.path.join(self.orfs, 'reports', 'sky130hd', design, 'base')
        self.logs = os.path.join(self.orfs, 'logs', 'sky130hd', design, 'base')

    def fail(self, msg):
        print(f'{self.tag}: FAIL: {msg}', file=sys.stderr)
        sys.exit(1)

    def run(self, *variables):
        """Synthesis to the final routed ODB/GDS, afresh, two OpenROAD threads."""
        shutil.rmtree(self.orfs, ignore_errors=True)      # make is incremental: always a whole run
        os.makedirs(self.orfs)
        cmd = ['make', '-C', FLOW_HOME, f'DESIGN_CONFIG={self.config}', f'WORK_HOME={self.orfs}',
               'NUM_CORES=2', *variables, 'finish']
        t0, c0 = time.time(), os.times()
        with open(os.path.join(self.work, 'orfs.log'), 'w') as log:
            rc = subprocess.call(cmd, stdout=log, stderr=subprocess.STDOUT)
        c1 = os.times()
        cpu = (c1.children_user - c0.children_user) + (c1.children_system - c0.children_system)
        print(f'flow_wall_s = {time.time() - t0:.1f}')
        print(f'flow_cpu_s = {cpu:.1f}')
        if rc:
            self.fail(f'ORFS make exited {rc} (see {self.work}/orfs.log)')

    def metrics(self, name):
        """A stage's metrics JSON as (key, value) pairs, because the final stage writes some keys
        more than once (its power once a corner). A key's last value is the one read."""
        path = os.path.join(self.logs, name)
        if not os.path.exists(path):
            self.fail(f'missing report {path}')
        return json.load(open(path), object_pairs_hook=list)

    def metric(self, pairs, key):
        values = [v for k, v in pairs if k == key]
        if not values or values[-1] is None or str(values[-1]).lower() in ('nan', 'inf', '-inf', 'n/a'):
            self.fail(f'report has no {key}')
        return float(values[-1])

    def route_figures(self):
        """Violations of the route stage and the flow's own two-corner slacks."""
        route, final = self.metrics('5_2_route.json'), self.metrics('6_report.json')
        drc = self.metric(route, 'detailedroute__route__drc_errors')
        ant = self.metric(route, 'detailedroute__antenna__violating__nets')
        setup = self.metric(final, 'finish__timing__setup__ws')
        hold = self.metric(final, 'finish__timing__hold__ws')
        print(f'route_drc_errors = {int(drc)}')
        print(f'route_antenna_nets = {int(ant)}')
        print(f'route_violations = {int(drc + ant)}')
        print(f'flow_report_setup_ns = {setup:.3f}')
        print(f'flow_report_hold_ns = {hold:.3f}')
        return final

    def corner_slacks(self):
        """Worst setup and hold slack of the routed block with ONE Liberty corner loaded at a time.
        With both corners in one session (the flow's own reports), OpenSTA can time a generated
        clock's latency at the other corner (the generator's slow-corner recovery check took g2's
        latency through the delay line from the fast Liberty), so the flow's figures mix corners."""
        cfg = open(self.config).read()
        worst = {}
        for corner in ('slow', 'fast'):
            lib = re.search(rf'^export {corner.upper()}_LIB_FILES\s*=\s*\$\(LIBDIR\)/(\S+)', cfg, re.M)
            if not lib:
                self.fail(f'no {corner.upper()}_LIB_FILES in {self.config}')
            rep = os.path.join(self.reports, f'6_sta_{corner}.rpt')
            tcl = os.path.join(self.work, f'sta_{corner}.tcl')
            open(tcl, 'w').write(STA_TCL.format(lib=os.path.join(LIBDIR, lib.group(1)),
                                                res=self.results, rep=rep))
            out = subprocess.run(['openroad', '-exit', '-no_init', '-threads', '2', tcl],
                                 capture_output=True, text=True).stdout
            for kind in ('setup', 'hold'):
                m = re.search(rf'^worst slack {"max" if kind == "setup" else "min"} (\S+)', out, re.M)
                if not m or not os.path.exists(rep):
                    self.fail(f'single-corner timing at {corner} gave no {kind} slack (see {tcl})')
                v = float(m.group(1))
                print(f'{kind}_slack_{corner}_ns = {v:.3f}')
                worst[kind] = min(worst.get(kind, v), v)
        print(f'setup_slack_ns = {worst["setup"]:.3f}')
        print(f'hold_slack_ns = {worst["hold"]:.3f}')
