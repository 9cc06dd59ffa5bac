* Operating-state hints for a DC solution of the macro. A nodeset is only a hint, so every
* bench that uses it checks the state it got. The start-up pull-up chain (U1 to U5) and the
* power-down inverter's output RUN carry only nA and are hinted too, near their running values,
* and so are the level shifters at the default codes with DVDD up.
.nodeset v(vref)=1.04 v(xdut.a)=0.68 v(xdut.b)=0.63 v(xdut.kick)=1.45 v(xdut.sense)=0.6
+ v(xdut.pg)={vdd-1.0} v(xdut.xbias.pc)={vdd-1.4} v(xdut.xstartup.en)=0.01
+ v(xdut.xbias.xreplica.xa)=0.6
+ v(xdut.xstartup.u1)={vdd-0.25} v(xdut.xstartup.u2)={vdd-0.5} v(xdut.xstartup.u3)={vdd-0.8}
+ v(xdut.xstartup.u4)={vdd-1.2} v(xdut.xstartup.u5)={vdd-2.1} v(xdut.xbias.xmirror.run)={vdd}
+ v(xdut.xshift.det)=0 v(xdut.xshift.detb)={vdd} v(xdut.xshift.force)=0 v(xdut.trim0h)=0 v(xdut.trim1h)=0 v(xdut.trim2h)={vdd} v(xdut.fine0h)=0
+ v(xdut.fine1h)={vdd} v(xdut.pwrdnh)=0 v(xdut.xshift.trim0hb)={vdd} v(xdut.xshift.trim1hb)={vdd}
+ v(xdut.xshift.trim2hb)=0 v(xdut.xshift.fine0hb)={vdd} v(xdut.xshift.fine1hb)=0
+ v(xdut.xshift.pwrdnhb)={vdd}
