"""Writes docs/datasheet.md and the results block of README.md from a finished sign-off run.

    python3 docs/make_datasheet.py [build/signoff/hound-ladder]

It reads the run's spec/values.csv (every row's figure at every corner and sample), the report's
verdict, and the `name = value` lines that each bench printed in its run folders (run.log and
post.log), so every figure in the datasheet is one that the run made; the run is named by its date
and the commit it ran on.  Nothing is estimated here: a row without a figure is printed as such.
"""
import csv
import datetime
import glob
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ['tt', 'ss_hot', 'ss_cold', 'ff_cold']
LINE = re.compile(r'^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$')

# rows of the specification, in its order: (row, text, limit, unit)
SPEC = [
    ('band_edge', 'band edge (end of the ripple band)', '1.9 to 2.1', 'MHz'),
    ('band_edge_mismatch', 'band edge, 30 mismatch samples at tt', '1.9 to 2.1', 'MHz'),
    ('ripple', 'passband ripple', 'at most 1.0', 'dB'),
    ('atten_6mhz', 'attenuation at 6 MHz', 'at least 55', 'dB'),
    ('atten_6mhz_stretch', 'attenuation at 6 MHz (stretch)', 'at least 60', 'dB'),
    ('im3', 'two-tone IM3 at 0.5 Vppd', 'at most -40', 'dBc'),
    ('im3_1vpp_stretch', 'two-tone IM3 at 1 Vppd (stretch)', 'at most -40', 'dBc'),
    ('dynamic_range', 'dynamic range, 10 kHz to 2 MHz', 'at least 60', 'dB'),
    ('lock_time', 'lock time from enable', 'at most 20', 'us'),
    ('power', 'power (tt, 1.8 V, 27 C)', 'at most 5.5', 'mW'),
    ('model_band_edge', 'model against transistors, band edge', 'at most 3', '%'),
]
# more figures, by bench: (bench, figure, text, unit)
MORE = [
    ('ac', 'vtune_held_v', 'vtune held (mean of the lock transient\'s last 2 us)', 'V'),
    ('ac', 'hold_err_mv', 'held operating point: vtune against the held value', 'mV'),
    ('ac', 'finger_err_mv', 'held operating point: worst finger line', 'mV'),
    ('dr', 'noise_uvrms', 'output noise, 10 kHz to 2 MHz (.noise)', 'uVrms'),
    ('dr', 'swing_vppd', 'output swing at -40 dBc IM3', 'Vppd'),
    ('im3', 'im3_vppd', 'output swing of the IM3 run', 'Vppd'),
    ('lock', 'lock_us', 'lock time (lock bench; 40 us means never within 2 mV)', 'us'),
    ('lock', 'vtune_v', 'vtune locked (lock bench)', 'V'),
    ('lock', 'margin_hi_v', 'vtune margin to vdd', 'V'),
    ('lock', 'peak_mv', 'vtune overshoot after enable', 'mV'),
    ('lock', 'ripple_mvpp', 'vtune ripple, last 2 us', 'mVpp'),
    ('lock', 'drift_mv', 'vtune drift over the microsecond before enable', 'mV'),
    ('powerup', 't_after_ramp_us', 'power-up: en raised after the 100 ns supply ramp', 'us'),
    ('powerup', 'lock_us', 'power-up: lock time from en', 'us'),
    ('powerup', 'code', 'power-up: coarse code searched', 'code'),
    ('powerup', 'vtune_v', 'power-up: vtune locked', 'V'),
    ('powerup', 'drift_mv', 'power-up: vtune drift over the microsecond before en', 'mV'),
    ('gm_pair', 'g_us', 'gm_pair G at the search\'s code and the balance vtune (2 f_clk C_sc)', 'uS'),
    ('gm_pair', 'vtune_v', 'gm_pair: vtune where G = 2 f_clk C_sc', 'V'),
    ('gm_pair', 'code_bal', 'gm_pair: the code nearest 2 f_clk C_sc with vtune at vpreset', 'code'),
    ('gm_pair', 'triode_vov_v', 'gm_pair: fine triode overdrive at +0.275 V differential', 'V'),
    ('gm_pair', 'hd3_db', 'gm_pair HD3 at 0.275 V peak', 'dB'),
    ('gm_pair', 'dg_dvcm_pct_per_mv', 'gm_pair G against input common mode', '%/mV'),
    ('integ', 'a0_db', 'node 2 DC gain with its sense resistors', 'dB'),
    ('integ', 'phase_2m_deg', 'worst node\'s excess phase at 2 MHz', 'deg'),
    ('integ', 'vcm_v', 'vcm (bias block)', 'V'),
    ('integ', 'mg_sink_mv', 'node 2 sink: vds - vdsat at vcm', 'mV'),
    ('integ', 'mg_casc_mv', 'node 2 load cascode: vds - vdsat at vcm', 'mV'),
    ('cmfb', 'cm_offset_mv', 'cmfb: output common mode against vcm (worse node)', 'mV'),
    ('cmfb', 'cm_pm_deg', 'cmfb: common-mode loop phase margin (worse node)', 'deg'),
    ('cmfb', 'cm_ugf_mhz', 'cmfb: common-mode loop crossover', 'MHz'),
    ('integ', 'cpar_pct', 'node 2 parasitic capacitance against its MIM', '%'),
    ('master', 'balance_err_pct', 'master: G at balance against f_clk C_sc', '%'),
    ('master', 'chop_effect_pct', 'master: balance shift from chopping', '%'),
    ('model', 'model_edge_mhz', 'model: band edge', 'MHz'),
    ('model', 'model_dr_db', 'model: dynamic range', 'dB'),
    ('loop_ota', 'gm_us', 'loop OTA transconductance', 'uS'),
    ('loop_ota', 'offset_max_mv', 'loop OTA systematic offset', 'mV'),
    ('clkgen', 'gap_ph21_ns', 'clkgen non-overlap ph2 to ph1', 'ns'),
    ('wincomp', 'idd_ua', 'window comparator current', 'uA'),
    ('finger_buf', 'offset_max_mv', 'finger buffer: worst systematic offset', 'mV'),
    ('finger_buf', 'phase_margin_5p_deg', 'finger buffer: phase margin, 5 pF', 'deg'),
    ('finger_buf', 'settle_ns', 'finger buffer: settling after a finger joins', 'ns'),
    ('finger_buf', 'idd_ua', 'finger buffer current', 'uA'),
    ('finger_buf', 'phase_margin_03p_deg', 'finger buffer: phase margin, 0.3 pF', 'deg'),
    ('finger_buf', 'ugf_5p_mhz', 'finger buffer: unity-gain frequency, 5 pF', 'MHz'),
    ('finger_buf', 'gain_err_pct', 'finger buffer: gain error', '%'),
    ('finger_buf', 'dip_top_mv', 'finger buffer: vtb dip when a finger joins', 'mV'),
    ('finger_buf', 'noise_uvrms', 'finger buffer: output noise, 10 kHz to 2 MHz', 'uVrms'),
    # the rest of what each bench prints
    ('ac', 'code', 'coarse code held (end of the lock transient)', 'code'),
    ('im3', 'vtune_held_v', 'im3 run: vtune held', 'V'),
    ('im3', 'hold_err_mv', 'im3 run: vtune against the held value', 'mV'),
    ('im3', 'finger_err_mv', 'im3 run: worst finger line', 'mV'),
    ('im3', 'code', 'im3 run: coarse code held', 'code'),
    ('im3', 'im3_1vpp_vppd', 'output swing of the 1 Vppd IM3 run', 'Vppd'),
    ('dr', 'vtune_held_v', 'dr run: vtune held', 'V'),
    ('dr', 'hold_err_mv', 'dr run: vtune against the held value', 'mV'),
    ('dr', 'finger_err_mv', 'dr run: worst finger line', 'mV'),
    ('dr', 'code', 'dr run: coarse code held', 'code'),
    ('dr', 'swing_bounded', 'swing search stopped at its largest run (1 = yes)', ''),
    ('lock', 'margin_lo_v', 'vtune margin to vss', 'V'),
    ('lock', 'never_locked', 'never within 2 mV of its final value (1 = yes)', ''),
    ('powerup', 't_en_us', 'power-up: en\'s edge from the ramp\'s start', 'us'),
    ('powerup', 'margin_hi_v', 'power-up: vtune margin to vdd', 'V'),
    ('powerup', 'margin_lo_v', 'power-up: vtune margin to vss', 'V'),
    ('powerup', 'peak_mv', 'power-up: vtune overshoot after en', 'mV'),
    ('powerup', 'ripple_mvpp', 'power-up: vtune ripple, last 2 us', 'mVpp'),
    ('powerup', 'never_locked', 'power-up: never within 2 mV of its final value (1 = yes)', ''),
    ('gm_pair', 'dg_dvtune_pct_per_10mv', 'gm_pair G against vtune', '%/10 mV'),
    ('integ', 'fu_mhz', 'node 2 unity-gain frequency', 'MHz'),
    ('master', 'vbal_v', 'master: balance vtune, chopping on', 'V'),
    ('master', 'vbal_nochop_v', 'master: balance vtune, chopping off', 'V'),
    ('master', 'balance_err_nochop_pct', 'master: G at balance against f_clk C_sc, chopping off', '%'),
    ('model', 'vtune_v', 'model bench: master balance (ideal loop)', 'V'),
    ('model', 'tr_edge_mhz', 'model bench: transistor ladder band edge at that vtune', 'MHz'),
    ('model', 'model_ripple_db', 'model: passband ripple', 'dB'),
    ('loop_ota', 'ugf_khz', 'loop OTA unity-gain frequency on 20 pF', 'kHz'),
    ('loop_ota', 'a0_db', 'loop OTA DC gain (mid range)', 'dB'),
    ('loop_ota', 'a0_min_db', 'loop OTA DC gain, least over the output range', 'dB'),
    ('loop_ota', 'offset_mv', 'loop OTA systematic offset (mid range)', 'mV'),
    ('loop_ota', 'vout_max_v', 'loop OTA highest output', 'V'),
    ('loop_ota', 'vout_min_v', 'loop OTA lowest output', 'V'),
    ('loop_ota', 'slew_v_per_us', 'loop OTA slew on 20 pF', 'V/us'),
    ('loop_ota', 'preset_err_mv', 'loop OTA output against vpreset in reset', 'mV'),
    ('loop_ota', 'release_step_mv', 'loop OTA step at reset release', 'mV'),
    ('loop_ota', 'idd_ua', 'loop OTA supply current with its bias', 'uA'),
    ('clkgen', 'gap_ph12_ns', 'clkgen non-overlap ph1 to ph2', 'ns'),
    ('clkgen', 'gap_c21_ns', 'clkgen non-overlap c2 to c1', 'ns'),
    ('clkgen', 'gap_c12_ns', 'clkgen non-overlap c1 to c2', 'ns'),
    ('clkgen', 'chop_pos_rise', 'chopper rising edge inside ph2 (0 to 1)', ''),
    ('clkgen', 'chop_pos_fall', 'chopper falling edge inside ph2 (0 to 1)', ''),
    ('clkgen', 'chop_margin_ns', 'chopper edges, least distance to a ph2 edge', 'ns'),
    ('tune_ctrl', 'rst_release_edges', 'tune_ctrl: clk edges from en to the reset release', 'edges'),
    ('tune_ctrl', 'rst_edge_ns', 'tune_ctrl: reset release after its clk edge', 'ns'),
    ('tune_ctrl', 'rst_rstb_ns', 'tune_ctrl: rstb rise against rst fall', 'ns'),
    ('tune_ctrl', 'rst_assert_ns', 'tune_ctrl: reset after en falls', 'ns'),
    ('tune_ctrl', 'chop_mhz', 'tune_ctrl: chopper frequency', 'MHz'),
    ('tune_ctrl', 'chop_start_edges', 'tune_ctrl: clk edges from release to the first chop rise', 'edges'),
    ('tune_ctrl', 'chop_held_v', 'tune_ctrl: chop\'s highest level in reset', 'V'),
    ('tune_ctrl', 'vtc_code', 'tune_ctrl: coarse code', 'code'),
    ('wincomp', 'hi_up_v', 'window comparator: hi trips, vtune rising', 'V'),
    ('wincomp', 'hi_dn_v', 'window comparator: hi releases, vtune falling', 'V'),
    ('wincomp', 'lo_up_v', 'window comparator: lo releases, vtune rising', 'V'),
    ('wincomp', 'lo_dn_v', 'window comparator: lo trips, vtune falling', 'V'),
    ('wincomp', 'hyst_hi_mv', 'window comparator: hysteresis of hi', 'mV'),
    ('wincomp', 'hyst_lo_mv', 'window comparator: hysteresis of lo', 'mV'),
    ('wincomp', 'delay_us', 'window comparator: response to a step 0.1 V past vwh', 'us'),
]


def figures(spec_dir):
    """{(bench, corner): {name: value}} from every run folder's logs."""
    out = {}
    for d in glob.glob(os.path.join(spec_dir, '*', '*')):
        if not os.path.isdir(d):
            continue
        bench, corner = d.split(os.sep)[-2:]
        vals = {}
        for log in ('run.log', 'post.log'):
            p = os.path.join(d, log)
            if os.path.exists(p):
                for line in open(p, errors='replace'):
                    m = LINE.match(line)
                    if m:
                        vals[m.group(1)] = float(m.group(2))
        out[(bench, corner)] = vals
    return out


def fmt(v):
    return '' if v is None else f'{v:.4g}'


def main(argv):
    run = argv[1] if len(argv) > 1 else os.path.join(ROOT, 'build', 'signoff', 'hound-ladder')
    spec_dir = os.path.join(run, 'spec')
    values = os.path.join(spec_dir, 'values.csv')
    report = os.path.join(run, 'report.json')
    for p in (values, report):
        if not os.path.exists(p):
            raise SystemExit(f'make_datasheet: {p} is missing: run the sign-off first')
    rep = json.load(open(report))
    rows = {}
    for r in csv.DictReader(open(values)):
        rows.setdefault(r['row'], []).append((r['where'], float(r['value'])))
    figs = figures(spec_dir)
    # the commit of the tree that made the run (the run folder lies in that tree's build/), not of
    # the tree that writes the datasheet
    run_dir = os.path.dirname(os.path.abspath(report))
    def git(*args):
        return subprocess.run(['git', *args], cwd=run_dir, capture_output=True, text=True).stdout
    commit = git('rev-parse', '--short', 'HEAD').strip() or 'unknown'
    if commit != 'unknown' and git('status', '--porcelain', '--untracked-files=no').strip():
        commit += ' with uncommitted changes'
    when = datetime.datetime.fromtimestamp(os.path.getmtime(report)).strftime('%Y-%m-%d %H:%M')
    run_name = f'sign-off run of {when} on commit {commit} (verdict {rep.get("verdict")})'
    status = {}
    for it in rep.get('checks', {}).get('spec', {}).get('items', []):
        status[it['name']] = it.get('status', '')
    # stretch rows are not items: the report judges them in a note ("stretch row NAME, missed ...")
    for n in rep.get('checks', {}).get('spec', {}).get('notes', []):
        m = re.match(r'stretch row (\S+), (missed|met)\b', n)
        if m:
            status.setdefault(m.group(1), f'{m.group(2)} (stretch, not gated)')

    head = '| row | limit | ' + ' | '.join(CORNERS) + ' | mismatch (30, tt) | status |'
    lines = [head, '|' + '---|' * (len(CORNERS) + 4)]
    for name, text, limit, unit in SPEC:
        got = dict(rows.get(name, []))
        cells = [fmt(got.get(c)) for c in CORNERS]
        samples = [v for w, v in rows.get(name, []) if 'sample' in w]
        mm = f'{min(samples):.4g} to {max(samples):.4g}' if samples else ''
        lines.append(f'| {text} ({unit}) | {limit} | ' + ' | '.join(cells) + f' | {mm} | '
                     f'{status.get(name, "no verdict in the report" if got or samples else "not measured")} |')
    table = '\n'.join(lines)

    more = ['| figure | bench | ' + ' | '.join(CORNERS) + ' |', '|' + '---|' * (len(CORNERS) + 2)]
    for bench, fig, text, unit in MORE:
        cells = [fmt(figs.get((bench, c), {}).get(fig)) for c in CORNERS]
        label = f'{text} ({unit})' if unit else text
        more.append(f'| {label} | {bench} | ' + ' | '.join(cells) + ' |')

    budget_text = design_budget(run)
    enable_text = enable_condition(figs, status)
    ds = f"""# hound-ladder datasheet

Generated by docs/make_datasheet.py from the {run_name}; do not edit by hand.  Every figure
below is from that run, on the transistor-level schematics (source: schematic) unless its row says
model (the state-space model of model/hlmodel.py).  There is no layout yet: no figure is from an
extracted layout.  Conditions: the specification's bench (part 2): 1 kOhm a side from a 0.9 V
common-mode source, 2 pF a side and 10 kOhm differential of load, 16 MHz clock, 10 uA reference;
AC, IM3 and noise with vtune held at its locked value.  Corners: tt (1.8 V, 27 C), ss_hot (1.62 V,
85 C, res/cap high), ss_cold (1.62 V, -40 C, high), ff_cold (1.98 V, -40 C, low).

{enable_text}

## The specification's rows

{table}

## More figures

{more_table(more)}

## Design: the budget by calculation

{budget_text}

## Plots

From the same run, by docs/plots.py: the response at every corner (held), vtune from enable at
every corner (lock bench), the ladder's common modes from a supply ramp and vtune from en at every
corner (powerup bench), and IM3 against output swing at tt (dr bench).

![response](plots/response.png)

![lock](plots/lock.png)

![power-up](plots/powerup.png)

![IM3 against swing](plots/im3_swing.png)
"""
    open(os.path.join(ROOT, 'docs', 'datasheet.md'), 'w').write(ds)

    readme = os.path.join(ROOT, 'README.md')
    s = open(readme).read()
    a, b = s.index('<!-- results:begin -->'), s.index('<!-- results:end -->')
    block = (f'<!-- results:begin -->\nFrom the {run_name}, transistor-level schematics:\n\n'
             f'{table}\n')
    open(readme, 'w').write(s[:a] + block + s[b:])


def enable_condition(figs, status):
    """The operating condition on en, with its time from the run's powerup bench (row powerup_lock)."""
    after = {figs.get(('powerup', c), {}).get('t_after_ramp_us') for c in CORNERS}
    locks = [figs.get(('powerup', c), {}).get('lock_us') for c in CORNERS]
    if len(after) != 1 or None in after or None in locks:
        raise SystemExit('make_datasheet: the powerup bench has no t_after_ramp_us or lock_us at '
                         'some corner (or two different times): no condition on en is written from nothing')
    t = after.pop()
    return (f'en is tune_ctrl\'s only reset: it must be low while the supply comes up, and may rise '
            f'only once the bias and the ladder have settled, at least {t:g} us after the supply '
            f'reaches its level; tied high, the filter may never be tuned.  Row powerup_lock (the lock '
            f'bench from a 100 ns supply ramp, en raised {t:g} us after it): lock within 20 us of en, '
            f'{" / ".join(fmt(x) for x in locks)} us at {", ".join(CORNERS)}, '
            f'{status.get("powerup_lock", "no verdict in the report")}.  The coarse code is searched '
            f'once after en rises: a temperature change across the range after that search takes the '
            f'band edge out of its limit (it fails; no bench of it is built: pending coarse_tracking), '
            f'and en must be toggled for a new search after such a change.')


def design_budget(run):
    """model/budget.py on the run's integ bench (node 2's operating point at every corner)."""
    sys.path.insert(0, os.path.join(ROOT, 'model'))
    import budget  # noqa: E402
    text = budget.tables(budget.budget(budget.read_run(run)), 'this run')
    intro = ('model/budget.py: the stack at vcm (the margins that the bias block\'s replicas leave), the '
             'noise factor F of a half cell from its sinks\' and loads\' noise conductances, the output '
             'noise through the ladder\'s own equations (white noise only, every source L = 4 um), the DR '
             'at the swing that headroom allows, and the power from the design currents.  The dr bench\'s '
             'measured noise and DR are in the tables above, beside it.\n\n')
    return intro + text


def more_table(lines):
    return '\n'.join(lines)


if __name__ == '__main__':
    main(sys.argv)
