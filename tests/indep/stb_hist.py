# stb_hist.py: an independent code-histogram check of the STB (successive time
# balancing) behavioural loop.  It was written from the algorithm in sections
# 3.2 and 3.3 of the dissertation "A clockless successive time balancing
# time-to-digital converter", from the timing definitions the project fixes, and from
# the 'uxbal-weights 1' file format, without reading the Tcl model.
#
#   python3 stb_hist.py WEIGHTS        figures for one weights file (stdout)
#   python3 stb_hist.py --extremes V0 V1 ...
#                                      'min <v> <i>' and 'max <v> <i>' of the
#                                      list, by the same reducer the figures use
#
# Exit codes: 0 done; 1 the sweep or a built-in cross-check failed; 2 usage or
# weights-file error.  Errors are one 'error: ...' line on stderr.
#
# Model (times in ns, TIn = pulse width, leading edge at 0):
#   - R takes C(n-1) at the leading edge; it starts at dR and R asks again at
#     dR + (interval(R,n-1) + overhead(R,n-1)).
#   - S asks first at TIn + dS.
#   - A bus asking gets the largest unused capacitor, which starts at once;
#     the bus asks again (interval + overhead) later.  Equal ask times: R first.
#   - Capacitors go out in the order C(n-2), ..., C0, each to the bus that asks
#     first, so b_k (k >= 1) = 1 if C(k-1) went to R.
#   - After C0 is handed out the first bus to ask finishes and ends the
#     conversion: b0 = 1 if that is R.  TC = min(TR, TS).
# The vectorised loop below follows exactly these steps for an array of TIn;
# a scalar event-queue version (heapq) re-simulates a subset of the samples
# and the two must agree on code and done time.
# Python standard library and numpy only.

import heapq
import re
import sys

import numpy as np

NUM_RE = re.compile(r'^[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?$')
INT_RE = re.compile(r'^\d+$')
BUSES = ('R', 'S')


class UsageError(Exception):
    pass


class CheckError(Exception):
    pass


# ---------------------------------------------------------------- reducer

def extremes(values):
    """(min, index of its first occurrence), (max, index of first occurrence)."""
    v = np.asarray(values, dtype=float)
    if v.size == 0:
        raise CheckError('no values to reduce')
    if np.isnan(v).any():
        raise CheckError('NaN among the values to reduce')
    i_min = int(np.argmin(v))   # argmin/argmax return the first index on ties
    i_max = int(np.argmax(v))
    return (float(v[i_min]), i_min), (float(v[i_max]), i_max)


# ---------------------------------------------------------------- weights file

def parse_number(tok, where):
    if not NUM_RE.match(tok):
        raise UsageError('%s: not a decimal number: %r' % (where, tok))
    x = float(tok)
    if not np.isfinite(x):
        raise UsageError('%s: number out of range: %r' % (where, tok))
    return x


def read_weights(path):
    try:
        with open(path, 'r') as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as e:
        raise UsageError('cannot read %s: %s' % (path, e))

    seen = {}          # key -> line number
    vals = {}
    for lineno, raw in enumerate(text.splitlines(), 1):
        where = '%s:%d' % (path, lineno)
        line = raw.split('#', 1)[0]
        tok = line.split()
        if not tok:
            continue
        kw = tok[0]
        if kw == 'format':
            if tok[1:] != ['uxbal-weights', '1']:
                raise UsageError('%s: expected "format uxbal-weights 1"' % where)
            key, val = ('format',), None
        elif kw == 'bits':
            if len(tok) != 2 or not INT_RE.match(tok[1]):
                raise UsageError('%s: expected "bits <integer>"' % where)
            val = int(tok[1])
            if not 2 <= val <= 16:
                raise UsageError('%s: bits must be 2..16, got %d' % (where, val))
            key = ('bits',)
        elif kw == 'unit':
            if tok[1:] != ['ns']:
                raise UsageError('%s: expected "unit ns"' % where)
            key, val = ('unit',), None
        elif kw == 'full_scale':
            if len(tok) != 2:
                raise UsageError('%s: expected "full_scale <time>"' % where)
            val = parse_number(tok[1], where)
            if not val > 0:
                raise UsageError('%s: full_scale must be > 0' % where)
            key = ('full_scale',)
        elif kw in ('interval', 'overhead'):
            if len(tok) != 4 or tok[1] not in BUSES or not INT_RE.match(tok[2]):
                raise UsageError('%s: expected "%s S|R <k> <time>"' % (where, kw))
            val = parse_number(tok[3], where)
            if kw == 'interval' and not val > 0:
                raise UsageError('%s: interval must be > 0' % where)
            if kw == 'overhead' and val < 0:
                raise UsageError('%s: overhead must be >= 0' % where)
            key = (kw, tok[1], int(tok[2]))
        elif kw == 'edge_delay':
            if len(tok) != 3 or tok[1] not in BUSES:
                raise UsageError('%s: expected "edge_delay S|R <time>"' % where)
            val = parse_number(tok[2], where)
            if val < 0:
                raise UsageError('%s: edge_delay must be >= 0' % where)
            key = ('edge_delay', tok[1])
        else:
            raise UsageError('%s: unknown line: %s' % (where, line.strip()))
        if key in seen:
            raise UsageError('%s: duplicate of line %d' % (where, seen[key]))
        seen[key] = lineno
        vals[key] = val

    for key in [('format',), ('bits',), ('unit',), ('full_scale',)]:
        if key not in seen:
            raise UsageError('%s: missing "%s" line' % (path, key[0]))
    n = vals[('bits',)]
    for key in seen:
        if key[0] in ('interval', 'overhead') and key[2] >= n:
            raise UsageError('%s:%d: capacitor index %d not below bits %d'
                             % (path, seen[key], key[2], n))
    need = [(kw, b, k) for kw in ('interval', 'overhead') for b in BUSES
            for k in range(n)] + [('edge_delay', b) for b in BUSES]
    for key in need:
        if key not in seen:
            raise UsageError('%s: missing "%s" line' % (path, ' '.join(map(str, key))))

    w = {'bits': n, 'full_scale': vals[('full_scale',)]}
    for b in BUSES:
        w['interval_' + b] = np.array([vals[('interval', b, k)] for k in range(n)])
        w['overhead_' + b] = np.array([vals[('overhead', b, k)] for k in range(n)])
        w['edge_' + b] = vals[('edge_delay', b)]
    return w


def model_params(w):
    """(n, step per capacitor on R, on S, dR, dS); step = interval + overhead."""
    incR = w['interval_R'] + w['overhead_R']
    incS = w['interval_S'] + w['overhead_S']
    return w['bits'], incR, incS, w['edge_R'], w['edge_S']


# ---------------------------------------------------------------- conversion

def convert(tin, n, incR, incS, dR, dS):
    """Vectorised STB conversion. Returns (code, TC, TR, TS) arrays."""
    tin = np.asarray(tin, dtype=float)
    tR = np.full(tin.shape, dR + incR[n - 1])   # R's ask after C(n-1)
    tS = tin + dS                                # S's first ask
    code = np.zeros(tin.shape, dtype=np.int64)
    r = np.empty(tin.shape, dtype=bool)
    s = np.empty(tin.shape, dtype=bool)
    for j in range(n - 2, -1, -1):               # capacitor C(j) goes out
        np.less_equal(tR, tS, out=r)             # R asks first (or ties)
        np.logical_not(r, out=s)
        np.add(code, 1 << (j + 1), out=code, where=r)
        np.add(tR, incR[j], out=tR, where=r)
        np.add(tS, incS[j], out=tS, where=s)
    np.less_equal(tR, tS, out=r)                 # first bus to find none left
    np.add(code, 1, out=code, where=r)
    return code, np.minimum(tR, tS), tR, tS


def convert_events(tin, n, incR, incS, dR, dS):
    """Scalar event-ordered STB conversion for one TIn. Returns (code, TC)."""
    # event: (time, order, bus); order 0 for R so that R is served first on ties
    events = [(dR + incR[n - 1], 0, 'R'), (tin + dS, 1, 'S')]
    heapq.heapify(events)
    unused = list(range(n - 2, -1, -1))          # C(n-1) already on R
    owner = {n - 1: 'R'}
    while True:
        t, order, bus = heapq.heappop(events)
        if not unused:                           # this bus finishes first
            b0 = 1 if bus == 'R' else 0
            break
        k = unused.pop(0)                        # largest unused capacitor
        owner[k] = bus
        inc = incR[k] if bus == 'R' else incS[k]
        heapq.heappush(events, (t + inc, order, bus))
    code = b0
    for k in range(1, n):
        if owner[k - 1] == 'R':
            code |= 1 << k
    return code, t


def ideal_self_check(n):
    """Ideal weights (T0 = 1, no overhead or delays) must give floor(TIn/T0)."""
    inc = 2.0 ** np.arange(n)
    tin = np.arange(-(2 ** n) * 4, 2 * (2 ** n) * 4 + 1) / 4.0
    code = convert(tin, n, inc, inc, 0.0, 0.0)[0]
    want = np.clip(np.floor(tin), 0, 2 ** n - 1).astype(np.int64)
    bad = np.nonzero(code != want)[0]
    if bad.size:
        i = bad[0]
        raise CheckError('ideal self-check: TIn=%g T0 gives code %d, expected %d'
                         % (tin[i], code[i], want[i]))


# ---------------------------------------------------------------- sweep

def sweep(w):
    n, incR, incS, dR, dS = model_params(w)
    ideal_self_check(n)
    fs = w['full_scale']
    ncode = 2 ** n
    T0 = fs / ncode
    # samples per LSB: a power of two >= 1024 (so step <= T0/1000), finer while
    # the sweep stays at or under about 2^24 samples
    per_lsb = 1024
    while per_lsb < 16384 and 3 * ncode * (2 * per_lsb) <= 2 ** 24:
        per_lsb *= 2
    step = T0 / per_lsb
    i0 = ncode * per_lsb               # index of TIn = 0; sweep starts at -fs
    nsamp = 3 * i0 + 1                 # -fs .. 2 fs inclusive
    i_fs = 2 * i0                      # index of TIn = fs

    counts = np.zeros(ncode, dtype=np.int64)
    chunk = 1 << 21
    done_best = []                     # (value, global index) per chunk
    nonmono = None
    prev_last = None
    first_code = last_code = None
    for a in range(0, nsamp, chunk):
        b = min(a + chunk, nsamp)
        idx = np.arange(a, b, dtype=np.int64)
        tin = (idx - i0) * step
        code, tc, _, _ = convert(tin, n, incR, incS, dR, dS)
        counts += np.bincount(code, minlength=ncode)
        if first_code is None:
            first_code = int(code[0])
        last_code = int(code[-1])
        if nonmono is None:
            d = np.nonzero(np.diff(code) < 0)[0]
            if d.size:
                nonmono = tin[d[0] + 1]
            elif prev_last is not None and code[0] < prev_last:
                nonmono = tin[0]
        prev_last = code[-1]
        lo, hi = max(a, i0), min(b, i_fs + 1)
        if lo < hi:
            sel = slice(lo - a, hi - a)
            frac = (tc[sel] - (fs + tin[sel]) / 2.0) / fs
            (_, _), (v, i) = extremes(frac)
            done_best.append((v, lo + i))

    if first_code != 0 or last_code != ncode - 1:
        raise CheckError('sweep ends give codes %d at TIn=%.12g ns and %d at '
                         'TIn=%.12g ns, expected 0 and %d'
                         % (first_code, -fs, last_code, 2 * fs, ncode - 1))

    cum = np.concatenate(([0], np.cumsum(counts)))    # cum[k] = samples below k
    ks = np.arange(1, ncode)
    T = np.zeros(ncode)
    T[1:] = (cum[1:ncode] - i0) * step                 # T[k], k = 1 .. 2^n-1
    Q = (T[ncode - 1] - T[1]) / (ncode - 2)
    if not Q > 0:
        raise CheckError('first and last transitions coincide (Q = %g)' % Q)
    dnl = (T[2:ncode] - T[1:ncode - 1]) / Q - 1.0      # k = 1 .. 2^n-2
    inl = (T[1:ncode] - T[1]) / Q - (ks - 1)            # k = 1 .. 2^n-1
    missing = [k for k in range(1, ncode - 1) if counts[k] == 0]

    (_, _), (dv, di) = extremes([v for v, _ in done_best])
    done_val, done_idx = dv, done_best[di][1]

    cross_check(w, T, step, i0, nsamp)
    return {
        'n': n, 'Q': Q, 'step': step, 'T': T, 'dnl': dnl, 'inl': inl,
        'missing': missing, 'done': (done_val, (done_idx - i0) * step),
        'nonmono': nonmono,
    }


def cross_check(w, T, step, i0, nsamp):
    """Re-simulate samples on both sides of transitions and spread over the
    sweep with the scalar event-ordered version; code and TC must agree."""
    n, incR, incS, dR, dS = model_params(w)
    ncode = 2 ** n
    ks = np.unique(np.linspace(1, ncode - 1, min(ncode - 1, 300)).round().astype(int))
    idx = set()
    for k in ks:
        j = int(round(T[k] / step)) + i0
        idx.update(i for i in (j - 1, j) if 0 <= i < nsamp)
    idx.update(np.linspace(0, nsamp - 1, 300).round().astype(int).tolist())
    idx = np.array(sorted(idx), dtype=np.int64)
    tin = (idx - i0) * step
    code, tc, tR, tS = convert(tin, n, incR, incS, dR, dS)
    for t, c, d in zip(tin, code, tc):
        ce, de = convert_events(float(t), n, incR, incS, dR, dS)
        if ce != c or de != d:
            raise CheckError('event-ordered and vectorised conversions disagree '
                             'at TIn=%.12g ns: code %d/%d, TC %.12g/%.12g'
                             % (t, ce, c, de, d))
    # TR, TS from the capacitor sums, from the codes alone
    tol = 1e-12 * (w['full_scale'] + dR + dS + incR.sum() + incS.sum())
    for t, c, r_end, s_end in zip(tin, code, tR, tS):
        toR = [k for k in range(n - 1) if (c >> (k + 1)) & 1]
        sumR = dR + incR[n - 1] + sum(incR[k] for k in toR)
        sumS = t + dS + sum(incS[k] for k in range(n - 1) if k not in toR)
        if abs(sumR - r_end) > tol or abs(sumS - s_end) > tol:
            raise CheckError('TR/TS from capacitor sums disagree at TIn=%.12g ns'
                             % t)


# ---------------------------------------------------------------- output

def main(argv):
    if len(argv) >= 1 and argv[0] == '--extremes':
        if len(argv) < 2:
            raise UsageError('--extremes needs at least one value')
        vals = [parse_number(a, '--extremes') for a in argv[1:]]
        (mn, imn), (mx, imx) = extremes(vals)
        sys.stdout.write('min %.9g %d\nmax %.9g %d\n' % (mn, imn, mx, imx))
        return 0
    if len(argv) != 1 or argv[0].startswith('-'):
        raise UsageError('usage: stb_hist.py WEIGHTS | --extremes V0 V1 ...')
    w = read_weights(argv[0])
    r = sweep(w)
    n = r['n']
    ncode = 2 ** n
    out = ['bits %d' % n, 'q_ns %.12g' % r['Q'], 'step_ns %.12g' % r['step']]
    out += ['transition %d %.12g' % (k, r['T'][k]) for k in range(1, ncode)]
    out += ['dnl %d %.9g' % (k, v) for k, v in zip(range(1, ncode - 1), r['dnl'])]
    out += ['inl %d %.9g' % (k, v) for k, v in zip(range(1, ncode), r['inl'])]
    out.append(' '.join(['missing', str(len(r['missing']))]
                        + [str(k) for k in r['missing']]))
    (a, ia), (b, ib) = extremes(r['dnl'])
    out += ['dnl_min %.9g %d' % (a, ia + 1), 'dnl_max %.9g %d' % (b, ib + 1)]
    (a, ia), (b, ib) = extremes(r['inl'])
    out += ['inl_min %.9g %d' % (a, ia + 1), 'inl_max %.9g %d' % (b, ib + 1)]
    out.append('done_max %.9g %.12g' % r['done'])
    sys.stdout.write('\n'.join(out) + '\n')
    if r['nonmono'] is not None:
        sys.stderr.write('warning: code decreases as TIn grows (first at TIn=%.12g '
                         'ns); transitions are from cumulative counts\n'
                         % r['nonmono'])
    return 0


if __name__ == '__main__':
    try:
        sys.exit(main(sys.argv[1:]))
    except UsageError as e:
        sys.stderr.write('error: %s\n' % e)
        sys.exit(2)
    except CheckError as e:
        sys.stderr.write('error: %s\n' % e)
        sys.exit(1)
