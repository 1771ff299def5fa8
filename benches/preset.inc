* preset of the settled state: chin draws 2 fch cin voff through the
* electrodes, so the 47 nF caps and the servo start from the divided offset
.param fch=4k cin=20p cdsl=5p relec=51k
.param zin={1/(2*fch*cin)}
.param ielec={voff/(zin+2*relec)}
.param voffeff={voff*zin/(zin+2*relec)}
.param vservo={-(cin/cdsl)*voffeff}
