* Synthetic binned model text for benchwire's model-bin filter (written for the tests, not a kit file).
* One FET subcircuit with an unbinned card and five bins; limits in m, as the kit writes them.
.subckt  tfet  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
Mtfet  d g s b tmodel l = {l} w = {w} nf = {nf}
* a comment between cards stays
.model tplain nmos level = 54 version = 4.5
.model tmodel.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7
+ wmax = 5.5E-7 version = 4.5
.model tmodel.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 5.5E-7
+ wmax = 1E-6 version = 4.5
.model tmodel.3 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 1E-6
+ wmax = 3E-6 version = 4.5
.model tmodel.4 nmos
+ level = 54 lmin = 2.5E-7 lmax = 5E-7 wmin = 5.5E-7
+ wmax = 1E-6 version = 4.5
.model tmodel.5 nmos
+ level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 7E-6
+ wmax = 1.01E-3 version = 4.5
.ends tfet
