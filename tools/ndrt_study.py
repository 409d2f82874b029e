"""Schematic-level sizing study of the tracking MOS-NDR C-element (igdar__ndrctN_1).

Sweeps Y of one cell per corner (tt ss ff sf fs) at 3.0/3.3/3.6 V in ngspice and prints
the gap margins (g_lo: a low stable point with N-1 inputs on; g_hi: none with all N
on; superposition Ik = k I1), the valley current and the worst low level L2/VDD.
Used to choose the sizes in cells/ndrc/igdar__ndrct*.tcl; the drawn cells are judged
by char/ndr.tcl (`make ndr`) on their extracted netlists.

  python3 tools/ndrt_study.py N [key=value ...]     (keys: see p below)
  e.g. python3 tools/ndrt_study.py 4 lni=0.9 wpi=1.2 lm=0.5 nc=7 swf=2
  base=1 gives the plain baseline cell (MNDR swf x 0.42/lm alone).
"""
import subprocess, numpy as np, itertools, os, sys
from multiprocessing import Pool
LIB=os.path.join(os.environ["PDK_ROOT"],"sky130A/libs.tech/combined/sky130.lib.spice")
WD=os.path.abspath("build/ndrt_study")
def cell(N,p):
    s=f".subckt cel Y VPWR VGND {' '.join('I%d'%k for k in range(N))}\n"
    for k in range(N): s+=f"XI{k} Y I{k} VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0\n"
    s+=f"XPI G Y VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w={p['wpi']} l={p['lpi']}\nXNI G Y VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l={p['lni']}\n"
    s+=f"XV Y VGND VGND VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l={p['lv']}\n"
    if p.get('base'):
        s+=f"XSW Y G VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w={p['sw']} l={p['lm']} m={p['swf']}\n"
        return s+".ends\n"
    s+=f"XR NB VGND VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0 m={p['r']}\n"
    s+=f"XDB NB NB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w={p['uw']} l={p['lm']} m={p['d']}\n"
    s+=f"XSW Y G M VGND sky130_fd_pr__nfet_g5v0d10v5 w={p['sw']} l=0.5 m={p['swf']}\n"
    s+=f"XLM M NB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w={p['uw']} l={p['lm']} m={p['nc']}\n"
    return s+".ends\n"
def run(args):
    N,corner,p,tag=args
    deck=f"* study\n.lib {LIB} {corner}\n"+cell(N,p)
    deck+="VDD vdd 0 3.3\nVY y 0 0\n"+"".join(f"V{k} i{k} 0 3.3\n" for k in range(N))
    deck+=f"X1 y vdd 0 {' '.join('i%d'%k for k in range(N))} cel\n.control\nset num_threads=1\nset wr_singlescale\n"
    fs=[]
    for v in (3.0,3.3,3.6):
        deck+=f"alter vdd {v}\n"+"".join(f"alter v{k} {v}\n" for k in range(N))
        f0=f"{WD}/{tag}_{corner}_{v}_0.txt"; f1=f"{WD}/{tag}_{corner}_{v}_1.txt"
        deck+=f"dc vy 0 {v} 0.01\nwrdata {f0} i(vy)\nalter v0 0\ndc vy 0 {v} 0.01\nwrdata {f1} i(vy)\nalter v0 {v}\n"
        fs.append((v,f0,f1))
    deck+="quit\n.endc\n.end\n"
    fn=f"{WD}/{tag}_{corner}.cir"; open(fn,"w").write(deck)
    subprocess.run(["ngspice","-b",fn],capture_output=True)
    res=[]
    for v,f0,f1 in fs:
        a=np.loadtxt(f0); b=np.loadtxt(f1)
        V=a[:,0]; i0=-a[:,1]; i1=(b[:,1]-a[:,1])
        k=np.argmax(i0[V<2.5]); ip=i0[k]
        kv=k+np.argmin(i0[k:]); vv=V[kv]; iv=i0[kv]
        m=V<vv
        glo=np.max(i0[m]-(N-1)*i1[m])/ip
        ghi=-np.max(i0[m]-N*i1[m])/ip
        f=i0-(N-1)*i1; L2=V[np.argmax(f>0)]
        res.append((corner,v,ip,V[k],iv,glo,ghi,L2))
    return res
def evalp(N,p,tag):
    with Pool(5) as pool:
        rs=pool.map(run,[(N,c,p,tag) for c in ("tt","ss","ff","sf","fs")])
    rs=[x for r in rs for x in r]
    return rs
if __name__=="__main__":
    os.makedirs(WD,exist_ok=True)
    N=int(sys.argv[1]); p=dict(lpi=0.5,wpi=0.42,base=0,lni=2.0,lv=0.5,r=1,uw=0.42,lm=1.0,d=2,sw=0.42,swf=2,nc=2*N-1)
    for a in sys.argv[2:]:
        k,v=a.split("="); p[k]=type(p[k])(v)
    rs=evalp(N,p,"x")
    for r in rs: print("%s %.1f Ip %6.1f Vp %.2f Iv %6.2f glo %+.3f ghi %+.3f L2 %.2f"%r)
    print("WORST glo %+.3f ghi %+.3f  min Iv %.3f uA"%(min(r[5] for r in rs),min(r[6] for r in rs),min(r[4] for r in rs)*1e6), "L2max %.2f"%max(r[7]/r[1] for r in rs), p)
