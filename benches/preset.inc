* preset of the settled state: chin draws 2 fch cin voff through the
* electrodes, so the 47 nF caps and the servo start from the divided offset.
* cin and cdsl are the drawn MIM capacitors at the run's corner: the kit's
* area term (cap_carea, from its capacitor section) and 40 aF/um of perimeter,
* on the sizes of spice/channel.spice. With nominal values (20 pF, 5 pF) the
* electrode preset was 10 % off at the slow and fast corners, and its 2.4 ms
* relaxation moved the output's mean by tens of millivolts within a run.
* dvservo is the correction that a preset search finds on the running
* channel, because the formula misses what the real servo also cancels
.param fch=4k relec=51k celec=47n
.param cinside=115.4 cdslside=57.7
.param cin={cap_carea*cinside*cinside + 40e-18*4*cinside}
.param cdsl={cap_carea*cdslside*cdslside + 40e-18*4*cdslside}
.param zin={1/(2*fch*cin)}
.param ielec={voff/(zin+2*relec)}
.param voffeff={voff*zin/(zin+2*relec)}
.param vservo={-(cin/cdsl)*voffeff + dvservo}
