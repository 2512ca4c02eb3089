#!/usr/bin/env python3
"""The checks and small tools of synth/ (see synth/Makefile). Subcommands:

  seqcells LIB                         the Liberty's sequential cells (ff/latch/statetable groups)
  cells    NETLIST LIB STAT --prefix P [--require REGEX] [--models V..]
                                       every instance a cell of LIB named P*, no Yosys $-cell,
                                       an instance matching REGEX, a Verilog model for every
                                       combinational cell used (with --models)
  iomap    A.map B.map                 the two AIGERs have the same inputs and outputs, in order
  mutate   NETLIST LIB OUT MODE        a copy with one defect (must-fail cases): swap (the first
                                       RH_NAND2 with two different input nets becomes the RH_NOR2
                                       of its drive), foreign (a kit cell), unmapped (a Yosys $_NAND_),
                                       no2in (no NAND2/NOR2 left), clock (a flip-flop on another port)
  dropmodel NETLIST OUT MODELS..       the models without the first NAND2/NOR2 type the netlist uses
  strip    LIB OUT REGEX               LIB without the cell groups whose name matches REGEX
  report   ...                         reports/synth_gcd.md (deterministic: no times, no host)
Exit 1 with one line naming the failure."""
import argparse
import hashlib
import json
import os
import re
import sys

CELL_RE = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?([^")\s]+)"?[ \t]*\)[ \t]*\{', re.M)
INST_RE = re.compile(r'^[ \t]*(\\?\S+)[ \t]+(\\?\S+)[ \t]*\((.*?)\);', re.M | re.S)
NOT_INST = {'module', 'input', 'output', 'inout', 'wire', 'reg', 'assign', 'endmodule'}


def fail(msg):
    print('synth: FAIL: ' + msg, file=sys.stderr)
    sys.exit(1)


def liberty_cells(path):
    """{cell: {'area': float|None, 'seq': bool}} -- the text between two cell headers belongs to the
    first (fast enough for the 72 MB kit Liberty; no brace matching needed for these two facts)."""
    text = open(path, errors='replace').read()
    heads = list(CELL_RE.finditer(text))
    cells = {}
    for i, m in enumerate(heads):
        body = text[m.end():heads[i + 1].start() if i + 1 < len(heads) else len(text)]
        a = re.search(r'^\s*area\s*:\s*([-\d.eE+]+)', body, re.M)
        cells[m.group(1)] = {
            'area': float(a.group(1)) if a else None,
            'seq': re.search(r'^\s*(ff|ff_bank|latch|latch_bank|statetable)\s*\(', body, re.M) is not None}
    if not cells:
        fail('%s: no cell groups (not a Liberty file?)' % path)
    return cells


def instances(netlist):
    """[(type, name, {pin: net})] of write_verilog -noattr output"""
    text = open(netlist).read()
    out = []
    for mod in re.finditer(r'^module .*?^endmodule', text, re.M | re.S):
        body = mod.group(0).split(';', 1)[1]          # past the port list
        for m in INST_RE.finditer(body):
            typ, name, conns = m.groups()
            if typ in NOT_INST or name.startswith('('):
                continue
            pins = dict(re.findall(r'\.(\w+)\((.*?)\)\s*(?:,|$)', conns.strip(), re.S))
            out.append((typ, name, {k: v.strip() for k, v in pins.items()}))
    return out


def verilog_modules(paths):
    mods = set()
    for p in paths:
        mods |= set(re.findall(r'^\s*module\s+(\w+)', open(p).read(), re.M))
    return mods


def cmd_seqcells(a):
    print(' '.join(sorted(c for c, v in liberty_cells(a.lib).items() if v['seq'])))


def cmd_cells(a):
    lib = liberty_cells(a.lib)
    insts = instances(a.netlist)
    stat = json.load(open(a.stat))['design']
    if len(insts) != stat['num_cells']:
        fail('%s: %d instances read, Yosys stat counts %d' % (a.netlist, len(insts), stat['num_cells']))
    types = sorted({t for t, _, _ in insts})
    bad = [t for t in types if t.startswith('$') or t.startswith('\\$')]
    if bad:
        fail('%s: Yosys cells left unmapped: %s' % (a.netlist, ' '.join(bad)))
    bad = [t for t in types if not t.startswith(a.prefix) or t not in lib]
    if bad:
        fail('%s: instances of cells that are not %s* cells of %s: %s'
             % (a.netlist, a.prefix, a.lib, ' '.join(bad)))
    if a.require and not any(re.match(a.require, t) for t in types):
        fail('%s: no %s used (cells: %s)' % (a.netlist, a.require.replace('|', '/'), ' '.join(types)))
    if a.models:
        mods = verilog_modules(a.models)
        bad = [t for t in types if not lib[t]['seq'] and t not in mods]
        if bad:
            fail('%s: no Verilog model in %s for %s' % (a.netlist, ' '.join(a.models), ' '.join(bad)))
    print('synth: %s: %d instances of %d %s* cells of the Liberty%s' % (
        a.netlist, len(insts), len(types), a.prefix,
        ', %s used' % '/'.join(sorted({re.match(a.require, t).group(0) for t in types
                                        if re.match(a.require, t)})) if a.require else ''))


def ports(path):
    return [l.split()[0] + ' ' + ' '.join(l.split()[2:]) for l in open(path)
            if l.startswith(('input ', 'output '))]


def cmd_iomap(a):
    pa, pb = ports(a.a), ports(a.b)
    if not pa or pa != pb:
        fail('%s and %s: the AIGER inputs/outputs differ (%d vs %d ports)' % (a.a, a.b, len(pa), len(pb)))
    print('synth: %s and %s: the same %d inputs and %d outputs in the same order' % (
        a.a, a.b, sum(p.startswith('input') for p in pa), sum(p.startswith('output') for p in pa)))


def retype(text, typ, name, new):
    pat = re.compile(r'^([ \t]*)%s([ \t]+%s[ \t]*\()' % (re.escape(typ), re.escape(name)), re.M)
    out, n = pat.subn(lambda m: m.group(1) + new + m.group(2), text)
    if n != 1:
        fail('instance %s found %d times' % (name, n))
    return out


def cmd_mutate(a):
    """A copy of NETLIST with one defect, for a must-fail case; prints what changed."""
    lib = liberty_cells(a.lib)
    text = open(a.netlist).read()
    insts = instances(a.netlist)
    two_in = [i for i in insts if re.match(r'RH_(NAND2|NOR2)_', i[0])]
    if a.mode == 'swap':            # a NAND2 with two different input nets becomes the NOR2 (or back)
        for frm, to in (('RH_NAND2_', 'RH_NOR2_'), ('RH_NOR2_', 'RH_NAND2_')):
            for typ, name, pins in insts:
                if typ.startswith(frm) and pins.get('A') != pins.get('B'):
                    new = to + typ[len(frm):]
                    if new not in lib:
                        fail('%s: cannot alter %s %s: no %s in %s' % (a.netlist, typ, name, new, a.lib))
                    text = retype(text, typ, name, new)
                    msg = '%s %s -> %s (A=%s, B=%s, Y=%s)' % (name, typ, new, pins['A'], pins['B'], pins.get('Y'))
                    break
            else:
                continue
            break
        else:
            fail('%s: no RH_NAND2_*/RH_NOR2_* instance with two different input nets' % a.netlist)
    elif a.mode == 'foreign':       # one two-input gate becomes the kit's nand2_1 (same pins A B Y)
        typ, name, _ = two_in[0]
        text = retype(text, typ, name, 'sky130_fd_sc_hs__nand2_1')
        msg = '%s %s -> sky130_fd_sc_hs__nand2_1' % (name, typ)
    elif a.mode == 'unmapped':      # one two-input gate becomes Yosys's own $_NAND_ (pins A B Y)
        typ, name, _ = two_in[0]
        text = retype(text, typ, name, '\\$_NAND_')
        msg = '%s %s -> $_NAND_' % (name, typ)
    elif a.mode == 'no2in':         # every RH_NAND2/RH_NOR2 given another cell name of the Liberty
        other = sorted(c for c in lib if c.startswith('RH_INV_'))[0]
        for typ, name, _ in two_in:
            text = retype(text, typ, name, other)
        msg = 'every RH_NAND2_*/RH_NOR2_* (%d) -> %s' % (len(two_in), other)
    elif a.mode == 'clock':         # one flip-flop clocked by another input port
        ff = next(i for i in insts if lib[i[0]]['seq'] and i[2].get('CLK') == a.clock)
        port = sorted(set(re.findall(r'^\s*input\s+(\w+)\s*;', text, re.M)) - {a.clock})[0]
        pat = re.compile(r'(%s[ \t]+%s[ \t]*\(.*?\.CLK\()%s(\))' % (re.escape(ff[0]), re.escape(ff[1]), re.escape(a.clock)), re.S)
        text, n = pat.subn(lambda m: m.group(1) + port + m.group(2), text, count=1)
        msg = '%s %s: CLK %s -> %s' % (ff[1], ff[0], a.clock, port)
    else:
        fail('unknown mutation ' + a.mode)
    open(a.out, 'w').write(text)
    print(msg)


def cmd_dropmodel(a):
    """OUT = the models MODELS without the module of the netlist's first RH_NAND2/RH_NOR2 type"""
    typ = next(t for t, _, _ in instances(a.netlist) if re.match(r'RH_(NAND2|NOR2)_', t))
    text = ''.join(open(m).read() + '\n' for m in a.models)
    out, n = re.subn(r'^\s*module\s+%s\b.*?\bendmodule\b' % re.escape(typ), '', text, flags=re.M | re.S)
    if n != 1:
        fail('%s: module %s found %d times' % (' '.join(a.models), typ, n))
    open(a.out, 'w').write(out)
    print('models without %s' % typ)


def cmd_strip(a):
    text = open(a.lib).read()
    removed = []
    while True:
        m = next((m for m in CELL_RE.finditer(text) if re.match(a.regex, m.group(1))), None)
        if m is None:
            break
        depth, j = 0, m.end() - 1
        for j in range(m.end() - 1, len(text)):
            depth += {'{': 1, '}': -1}.get(text[j], 0)
            if depth == 0:
                break
        start = text.rfind('\n', 0, m.start()) + 1
        text = text[:start] + text[j + 1:].lstrip(' \t').removeprefix('\n')
        removed.append(m.group(1))
    open(a.out, 'w').write(text)
    print('synth: %s = %s without %s' % (a.out, a.lib, ' '.join(removed) if removed else '(no cell matched %s)' % a.regex))


# ------------------------------------------------------------------------------------- report
def show(path, repo, flow_home):
    p = os.path.abspath(path)
    if p.startswith(flow_home.rstrip('/') + '/'):
        return '$FLOW_HOME/' + p[len(flow_home.rstrip('/')) + 1:]
    if p.startswith(repo + '/'):
        return p[len(repo) + 1:]
    return p


def sha16(path):
    h = hashlib.sha256()
    with open(path, 'rb') as f:
        for blk in iter(lambda: f.read(1 << 20), b''):
            h.update(blk)
    return h.hexdigest()[:16]


def cmd_report(a):
    mutants = ('swap', 'foreign', 'unmapped', 'no2in', 'nomodel', 'clock')
    need = [os.path.join(a.build, d, f) for d in ('rh-area', 'rh-speed', 'hs-area', 'hs-speed')
            for f in ('stat.json', 'proof.log')] + \
           [os.path.join(a.build, 'mutant-' + m, f) for m in mutants for f in ('mutation.txt', 'rejected.txt')] + \
           [os.path.join(a.build, 'stripped-%s' % s, 'rejected.txt') for s in ('area', 'speed')]
    missing = [p for p in need if not os.path.exists(p)]
    if missing:
        fail('report: %s missing (the report is written by make -C synth check)' % missing[0])
    repo, fh = os.path.abspath(a.repo), os.path.abspath(a.flow_home)
    S = lambda p: show(p, repo, fh)
    libs = {'rh': (a.lib, 'ARLEQ_RH_SKY130A', 'RH_'), 'hs': (a.hs_lib, 'sky130_fd_sc_hs', 'sky130_fd_sc_hs__')}
    cells = {k: liberty_cells(v[0]) for k, v in libs.items()}
    runs = {}
    for lib in libs:
        for s in ('area', 'speed'):
            d = os.path.join(a.build, '%s-%s' % (lib, s))
            st = json.load(open(os.path.join(d, 'stat.json')))['design']
            hist = st['num_cells_by_type']
            area = sum(n * cells[lib][t]['area'] for t, n in hist.items())
            if abs(area - st['area']) > 0.01:
                fail('%s: stat area %.4f != sum of cell areas %.4f' % (d, st['area'], area))
            proof = open(os.path.join(d, 'proof.log')).read()
            verdict = re.search(r'Networks are [^.]*', proof).group(0)
            runs[lib, s] = dict(n=st['num_cells'], area=st['area'], hist=hist,
                                seq=sum(n for t, n in hist.items() if cells[lib][t]['seq']), proof=verdict)
    L = []
    w = L.append
    w('# gcd synthesised onto ARLEQ_RH_SKY130A beside sky130hs')
    w('')
    w('Generated by `make -C synth check` (synth/Makefile); do not edit. Same inputs, same bytes.')
    w('')
    w('- RTL: `%s`, top `gcd`, read where it lies.' % S(a.design))
    w('- Ours: `%s` (sha256 %s); cell models for the proof: %s.' % (
        S(a.lib), sha16(a.lib), ', '.join('`%s`' % S(m) for m in a.models) +
        ' (combinational and tie cells) and the Liberty ff groups (flip-flops)'))
    w('- sky130hs: `%s` (sha256 %s); proof models: its Liberty functions and ff groups.' % (S(a.hs_lib), sha16(a.hs_lib)))
    w('- ABC: ORFS\'s `$FLOW_HOME/scripts/abc_area.script` and `abc_speed.script` where they lie; '
      '`-constr`: driving cell and load of the platform config (ours `flow/platform/config.mk`: %s, %s fF; '
      'hs `$FLOW_HOME/platforms/sky130hs/config.mk`: %s, %s fF); `-D %s`: the gcd SDC\'s `clk_period` '
      '(`$FLOW_HOME/designs/sky130hs/gcd/constraint.sdc`, in ns) as ORFS passes it '
      '(ABC_CLOCK_PERIOD_IN_PS); neither script holds `{D}`, so it does not change the netlist.'
      % (a.rh_driver, a.rh_load, a.hs_driver, a.hs_load, a.period))
    w('- Equivalence: yosys-abc `dsec` between the RTL (Yosys `synth -flatten -noabc`, its own gates) and '
      'the netlist with the models above, both as AIGER after `setundef -init -zero` (flip-flops start at 0).')
    w('')
    w('| ABC script | library | cells | flip-flops | area (um^2) | area / hs | dsec |')
    w('|---|---|---:|---:|---:|---:|---|')
    for s in ('area', 'speed'):
        for lib in ('rh', 'hs'):
            r = runs[lib, s]
            w('| %s | %s | %d | %d | %.1f | %.2f | %s |' % (s, libs[lib][1], r['n'], r['seq'], r['area'],
                                                        r['area'] / runs['hs', s]['area'], r['proof']))
    for s in ('area', 'speed'):
        w('')
        w('## %s script: cells by type' % s)
        w('')
        rows = [sorted(runs[lib, s]['hist'].items()) for lib in ('rh', 'hs')]
        w('| ARLEQ_RH_SKY130A | n | area | sky130_fd_sc_hs__ | n | area |')
        w('|---|---:|---:|---|---:|---:|')
        for i in range(max(len(r) for r in rows)):
            cols = []
            for lib, r in zip(('rh', 'hs'), rows):
                if i < len(r):
                    t, n = r[i]
                    cols.append('%s | %d | %.1f' % (t[len('sky130_fd_sc_hs__'):] if lib == 'hs' else t,
                                                   n, n * cells[lib][t]['area']))
                else:
                    cols.append(' | | ')
            w('| %s |' % ' | '.join(cols))
    w('')
    w('## Must-fail cases (run by the same check)')
    w('')
    rd = lambda *p: open(os.path.join(a.build, *p)).read().strip()
    code = lambda t: '`%s`' % t.replace('`', "'").replace('|', '\\|')   # a table cell as code
    w('Our area netlist, each time with one defect (`synthcheck.py mutate` / `dropmodel`), through the same '
      'checks and proof:')
    w('')
    w('| case | defect | rejected with |')
    w('|---|---|---|')
    for m in mutants:
        w('| %s | %s | %s |' % (m, code(rd('mutant-' + m, 'mutation.txt')), code(rd('mutant-' + m, 'rejected.txt'))))
    for s in ('area', 'speed'):
        w('| stripped, %s script | the Liberty without its RH_NAND2/RH_NOR2 cells (`synthcheck.py strip`) | %s |'
          % (s, code(rd('stripped-' + s, 'rejected.txt'))))
    w('')
    w('## Commands')
    w('')
    w('```')
    w('make -C synth check [LIB=<tt Liberty>] [MODELS="<Verilog models>"] [TASKSET="taskset -c 4,5"]')
    w('# per library and ABC script, in build/synth/<rh|hs>-<area|speed>/:')
    w('yosys -c synth/synth.tcl    # read, synth -flatten, dfflibmap, abc -script -liberty -constr -D, hilomap, insbuf, stat')
    w('python3 synth/synthcheck.py cells netlist.v LIB stat.json --prefix RH_ --require "RH_NAND2_|RH_NOR2_" --models MODELS')
    w('yosys -c synth/rtl_aig.tcl        # build/synth/rtl/rtl.aig')
    w('yosys -c synth/netlist_aig.tcl    # netlist.aig')
    w('yosys-abc -c "dsec build/synth/rtl/rtl.aig netlist.aig"   # must print: Networks are equivalent')
    w('# must-fail, in build/synth/mutant-<case>/ and build/synth/stripped*/:')
    w('python3 synth/synthcheck.py mutate build/synth/rh-area/netlist.v LIB netlist.v <case>   # then the checks above')
    w('python3 synth/synthcheck.py strip LIB build/synth/stripped/<lib>.lib "RH_NAND2_|RH_NOR2_"   # then synth.tcl')
    w('```')
    open(a.out, 'w').write('\n'.join(L) + '\n')
    print('synth: wrote %s' % a.out)


def main():
    p = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = p.add_subparsers(dest='cmd', required=True)
    s = sub.add_parser('seqcells'); s.add_argument('lib')
    s = sub.add_parser('cells'); s.add_argument('netlist'); s.add_argument('lib'); s.add_argument('stat')
    s.add_argument('--prefix', required=True); s.add_argument('--require'); s.add_argument('--models', nargs='*')
    s = sub.add_parser('iomap'); s.add_argument('a'); s.add_argument('b')
    s = sub.add_parser('mutate'); s.add_argument('netlist'); s.add_argument('lib'); s.add_argument('out')
    s.add_argument('mode', choices=['swap', 'foreign', 'unmapped', 'no2in', 'clock']); s.add_argument('--clock', default='clk')
    s = sub.add_parser('dropmodel'); s.add_argument('netlist'); s.add_argument('out'); s.add_argument('models', nargs='+')
    s = sub.add_parser('strip'); s.add_argument('lib'); s.add_argument('out'); s.add_argument('regex')
    s = sub.add_parser('report')
    for k in ('out', 'repo', 'flow_home', 'build', 'design', 'lib', 'hs_lib', 'period',
              'rh_driver', 'rh_load', 'hs_driver', 'hs_load'):
        s.add_argument('--' + k.replace('_', '-'), required=True)
    s.add_argument('--models', nargs='+', required=True)
    a = p.parse_args()
    globals()['cmd_' + a.cmd](a)


if __name__ == '__main__':
    main()
