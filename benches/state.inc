* Operating-state hints for a DC solution of the macro. A nodeset is only a hint, so every
* bench that uses it checks the state it got.
.nodeset v(vref)=1.04 v(xdut.a)=0.68 v(xdut.b)=0.63 v(xdut.kick)=1.45 v(xdut.sense)=0.6
+ v(xdut.xbias.pg)={vdd-1.0} v(xdut.xbias.pc)={vdd-1.4} v(xdut.xstartup.en)=0.01
+ v(xdut.xbias.xreplica.xa)=0.6
