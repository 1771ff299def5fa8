* preset of the settled state: chin draws 2 fch cin voff through the
* electrodes, so the 47 nF caps and the servo start from the divided offset.
* dvservo is a correction to the servo preset that a bench may find by a
* short run: the drawn cin/cdsl ratio (3.996 with the capacitors' perimeter)
* and the choppers' parasitics leave the formula off by about 0.1 %, which
* puts 30 to 60 mV on the output's mean at the slow corner
.param dvservo=0
.param fch=4k cin=20p cdsl=5p relec=51k
.param zin={1/(2*fch*cin)}
.param ielec={voff/(zin+2*relec)}
.param voffeff={voff*zin/(zin+2*relec)}
.param vservo={-(cin/cdsl)*voffeff+dvservo}
