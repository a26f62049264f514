* DAC reference nodesets

* start Newton near the running reference
* Without these every operating point falls back to gmin stepping, which takes ten times as long.
* va and vb run from 0.75 V hot to 0.94 V cold. At their tt level of 0.87 V some mismatch draws at
* 0 C still fell back, so they start at 0.9 V.
.nodeset v(pbias)={vdd-0.92} v(xdac.xref.va)=0.9 v(xdac.xref.vb)=0.9 v(xdac.xref.ve2)=0.85
.nodeset v(xdac.xref.vbase)=0.154 v(xdac.xref.st)=0 v(xdac.xref.ld)={vdd-0.92}
.nodeset v(xdac.xref.tail)=0.22 v(xdac.xref.nt)=0.62 v(xdac.nbias)=0.85 v(xdac.vcasc)=1.25 v(xdac.xn)=0.42
.nodeset v(nd)=0.77
