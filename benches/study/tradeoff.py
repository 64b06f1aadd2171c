"""Delay, glitch and kick over size changes"""
import sys; sys.path.insert(0, __import__('os').path.dirname(__import__('os').path.abspath(__file__)))
import sa, itertools
from candidates import CANDIDATES, variant
from multiprocessing import Pool
base = CANDIDATES['d1']
def f(job):
    key, ch, corner, dv = job
    c = variant(base, **ch)
    r = sa.read(c['sizes'], corner, 1, params={'dvin': dv}, conn=c['conn'], drop=c['drop'])
    return key, corner, dv, r
axes = eval(sys.argv[1])
jobs = []
for vals in itertools.product(*axes.values()):
    ch = dict(zip(axes, vals))
    if 'MI' in ch and 'MK' not in ch:
        ch['MK'] = (round(ch['MI'][0]*0.69, 2), 0.4, 1)
    key = ' '.join(f'{k}={v[0]}/{v[1]}' for k, v in ch.items())
    for corner, dv in (('ss_hot',0.05),('ss_cold',0.05),('ff_cold',0.02),('ff_cold',0.05),('ff_hot',0.05),('tt',0.05)):
        jobs.append((key, ch, corner, dv))
res = {}
with Pool(4) as p:
    for key, corner, dv, r in p.map(f, jobs):
        res.setdefault(key, {})[(corner, dv)] = r
rows = []
for key, v in res.items():
    kick = max(max(v[(c,0.05)]['kick_bl_mv'], v[(c,0.05)]['kick_blb_mv']) for c in ('ff_cold','ff_hot','tt'))
    g = v[('ff_cold',0.02)]['doutb_top']/1.32
    rows.append((v[('ss_hot',0.05)].get('delay_ps',999), key, v[('ss_cold',0.05)].get('delay_ps',999), g, kick))
for r in sorted(rows): print('ss_hot %.0f ss_cold %.0f g20 %.2f kick %.1f  %s' % (r[0], r[2], r[3], r[4], r[1]))
