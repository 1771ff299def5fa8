* settled state of a transient that does not test start-up
.ic v(inp)={vdd/2+voff/2-ielec*relec} v(inn)={vdd/2-voff/2+ielec*relec}
.ic v(xch.svp)={vdd/2+(vservo+vshift)/2} v(xch.svn)={vdd/2-(vservo+vshift)/2}
