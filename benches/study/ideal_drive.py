"""Canceller timing with an ideal drive"""
import sys; sys.path.insert(0, __import__('os').path.dirname(__import__('os').path.abspath(__file__)))
import sa, numpy as np, itertools
from multiprocessing import Pool
MK=eval(sys.argv[2]) if len(sys.argv)>2 else (2,0.4,2)
def f(a):
    corner,d,tr,d2,tf,mk = a
    t = sa.sizes(MK=mk)
    ex = f"Vsek sek VSS pwl(0 0 {{t_se+{d}p}} 0 {{t_se+{d+tr}p}} {{vdd}} {{t_fall+{d2}p}} {{vdd}} {{t_fall+{d2+tf}p}} 0)"
    body = sa.bench_body().replace(".endc", "wrdata wave.txt v(bl) v(blb)\n.endc")
    text = f"* x\n{sa.header(corner)}{sa.cell(t, (), ex, ('MBP_2','MBN_2'))}{body}\n.param vdd={sa.CORNERS[corner]['vdd']}\n.param dir=1\n.end\n"
    r = sa.run_deck(text, keep=True)
    w = np.loadtxt(r['_dir']+'/wave.txt'); import shutil; shutil.rmtree(r['_dir'])
    t_ = w[:,0]; s = (t_>0.699e-9)&(t_<1.79e-9); p = t_>=1.79e-9
    out=[]
    for k in (1,3):
        v0 = np.interp(0.699e-9, t_, w[:,k])
        out += [1e3*(w[s,k].min()-v0), 1e3*(w[s,k].max()-v0), 1e3*(w[p,k].min()-v0), 1e3*(w[p,k].max()-v0)]
    return a, r.get('ok'), out
grid=[]
if sys.argv[1]=='rise':
  for corner in ('ff_cold','ss_cold','tt'):
    for d,tr in itertools.product((0,5,10,15,20),(20,30,45,60)):
      grid.append((corner,d,tr,20,150,MK))
else:
  for corner in ('ff_cold','ss_cold','tt'):
    for d2,tf in itertools.product((0,20,40),(50,100,150,250)):
      grid.append((corner,10,20,d2,tf,MK))
with Pool(4) as p:
  for a,ok,o in p.map(f,grid): print(a, ok, 'BL sense %.1f %.1f pre %.1f %.1f | BLB sense %.1f %.1f pre %.1f %.1f'%tuple(o))
