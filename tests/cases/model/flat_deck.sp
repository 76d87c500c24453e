* deck with probes into an extracted leaf, a schematic leaf and a level above them
.subckt pair a b c
Xcmp a b c c comparators
Xota a b ota_core
.ends pair
XDUT inp inn outh
+ outl comparators
Xtop inp inn outh pair
Xcore inp inn ota_core
lh hx xdut.xh.dmy 1e15
.control
meas tran th find v(xdut.xh.dmy) at=1n
meas tran tc find v(xtop.xcmp.xl.x1.q) at=1n
meas tran to find v(xtop.xota.xmain.tail) at=1n
meas tran tn find v(xcore.xmain.tail) at=1n
* v(xdut.xh.dmy) in a comment stays
.endc
.end
