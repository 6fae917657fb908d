* Stage node presets of the macro

* Place the stage nodes on a line from vpreset to vtop
.ic v(xdut.xpump.n1)={vpreset + 1*(vtop - vpreset)/13} v(xdut.xpump.n2)={vpreset + 2*(vtop - vpreset)/13}
+ v(xdut.xpump.n3)={vpreset + 3*(vtop - vpreset)/13} v(xdut.xpump.n4)={vpreset + 4*(vtop - vpreset)/13}
+ v(xdut.xpump.n5)={vpreset + 5*(vtop - vpreset)/13} v(xdut.xpump.n6)={vpreset + 6*(vtop - vpreset)/13}
+ v(xdut.xpump.n7)={vpreset + 7*(vtop - vpreset)/13} v(xdut.xpump.n8)={vpreset + 8*(vtop - vpreset)/13}
+ v(xdut.xpump.n9)={vpreset + 9*(vtop - vpreset)/13} v(xdut.xpump.n10)={vpreset + 10*(vtop - vpreset)/13}
+ v(xdut.xpump.n11)={vpreset + 11*(vtop - vpreset)/13} v(xdut.xpump.n12)={vpreset + 12*(vtop - vpreset)/13}
