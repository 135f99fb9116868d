import sys
sys.path.insert(0, "scripts")
from zamlo.post import run_file
from zamlo.rawfile import read_plot
import numpy as np
p = read_plot(run_file("wake.raw"), "transient")
t = p["time"]
for k in p: print(k)
np.savez(run_file("wake.npz"), **{k.replace("(", "_").replace(")", "").replace(".", "_"): np.asarray(v) for k, v in p.items()})
print("dummy = 1")
