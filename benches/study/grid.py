"""Grid of size changes, kick by window"""
import sys; sys.path.insert(0, __import__('os').path.dirname(__import__('os').path.abspath(__file__)))
import sa, numpy as np, itertools, shutil, os
PARAMS = eval(os.environ.get('GRID_PARAMS','{}'))
from multiprocessing import Pool
CONNS = {
 'hyb': {"MKS_BL": ("n","SE","BL","SE","VSS"), "MKS_BLB": ("n","SE","BLB","SE","VSS")},
 'none': {},
 'npass_x': {"MBN_2": ("n","sek","VDD","SE","VSS"), "MX_1": ("n","DOUT","DOUTB","VSS","VSS"), "MX_2": ("n","DOUTB","DOUT","VSS","VSS")},
 'ppass': {"MBP_2": ("p","sek","VSS","SE","VDD")},
 'npass': {"MBN_2": ("n","sek","VDD","SE","VSS")},
}
def f(a):
    corner, ch, drop, conn = a
    t = sa.sizes(**ch)
    body = sa.bench_body().replace(".endc", "wrdata wave.txt v(bl) v(blb)\n.endc")
    text = f"* x\n{sa.header(corner)}{sa.cell(t, (), '', drop, CONNS[conn])}{body}\n.param vdd={sa.CORNERS[corner]['vdd']}\n.param dir=1\n" + ''.join(f'.param {k}={v}\n' for k,v in PARAMS.items()) + ".end\n"
    r = sa.run_deck(text, keep=True)
    w = np.loadtxt(r['_dir']+'/wave.txt'); shutil.rmtree(r['_dir'])
    t_ = w[:,0]; s = (t_>0.699e-9)&(t_<1.79e-9); p = t_>=1.79e-9
    out=[]
    for k in (1,3):
        v0 = np.interp(0.699e-9, t_, w[:,k])
        out += [1e3*(w[s,k].min()-v0), 1e3*(w[s,k].max()-v0), 1e3*(w[p,k].min()-v0), 1e3*(w[p,k].max()-v0)]
    return a, r.get('ok',0), (r.get('delay_ps',-1), r.get('doutb_top',-1)/sa.CORNERS[corner]['vdd']), out
if __name__ == '__main__':
    base = eval(sys.argv[1]); axes = eval(sys.argv[2]); conn = sys.argv[3] if len(sys.argv)>3 else 'none'
    corners = sys.argv[4].split(',') if len(sys.argv)>4 else ['ff_cold','ss_cold','tt']
    keys = list(axes)
    grid = []
    for vals in itertools.product(*axes.values()):
        ch = dict(base); drop = []
        for k,v in zip(keys,vals):
            if v is None: drop += list(sa.PAIRS.get(k,(k,)))
            else: ch[k] = v
        grid += [(c, ch, tuple(drop), conn, vals) for c in corners]
    res = {}
    with Pool(4) as p:
        for a,ok,dl,o in p.imap(f,[g[:4] for g in grid]):
            vals = tuple(a[1].get(k) if k not in a[2] else None for k in keys)
            res.setdefault(vals,{})[a[0]] = (ok,dl,o)
    for vals, v in sorted(res.items(), key=lambda kv: max(max(abs(x) for x in o[2]) for o in kv[1].values())):
        worst = max(max(abs(x) for x in o[2]) for o in v.values())
        print('%.1f'%worst, ' '.join(f'{k}={x[0] if x else None}/{x[1] if x else None}' for k,x in zip(keys,vals)), ' | '.join(f"{c} ok{int(o[0])} d{o[1][0]:.0f} g{o[1][1]:.2f}: " + ' '.join('%.0f'%x for x in o[2]) for c,o in v.items()))
