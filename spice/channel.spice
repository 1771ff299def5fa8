.subckt channel inp inn outp outn fltp fltn clk t4 t3 t2 t1 t0 ibias vdd vss

* bias and clock
xbias ibias ibm ibs ibd ibc vcm vdd vss bias
xclock clk ibc c1 c1b c2 c2b vdd vss clkgen

* input chopper, four units so that it settles cin as one unit settles cdsl
xchin1 inp inn chp chn c1 c1b c2 c2b vdd vss chopper
xchin2 inp inn chp chn c1 c1b c2 c2b vdd vss chopper
xchin3 inp inn chp chn c1 c1b c2 c2b vdd vss chopper
xchin4 inp inn chp chn c1 c1b c2 c2b vdd vss chopper

* cin 20 pF
xcinp chp vgp cap_cmim w=115.4u l=115.4u
xcinn chn vgn cap_cmim w=115.4u l=115.4u

* main amplifier and trim
xota vgp vgn outp outn fp fn c1b c2b vcm ibm vdd vss ota
xtrim t4 t3 t2 t1 t0 ibd fp fn vdd vss trimdac

* feedback: chopper, cfb 200 fF, rfb across it
xchfb outp outn fbp fbn c1 c1b c2 c2b vdd vss chopper
xcfbp fbn vgp cap_cmim w=11.5u l=11.5u
xcfbn fbp vgn cap_cmim w=11.5u l=11.5u
xrfbp fbn vgp pres
xrfbn fbp vgn pres

* output filter
xfilter outp outn fltp fltn vss lpf

* dc servo through cdsl 5 pF
xservo fltp fltn svp svn vcm ibs vdd vss servo
xchdsl svp svn dsp dsn c1 c1b c2 c2b vdd vss chopper
xcdslp dsp vgp cap_cmim w=57.7u l=57.7u
xcdsln dsn vgn cap_cmim w=57.7u l=57.7u

* estimated wire loads at 0.1 ff/um
* virtual grounds, 200 um; 15 um run beside each feedback side, 1.5 ff
cwvgp vgp vss 20f
cwvgn vgn vss 20f
cwfbp vgp fbn 1.5f
cwfbn vgn fbp 1.5f
* outputs, 500 um to the filter, chfb and the servo
cwoutp outp vss 50f
cwoutn outn vss 50f
* driven plates: cin from four units 300 um, cfb 100 um, cdsl 200 um
cwchp chp vss 30f
cwchn chn vss 30f
cwfbdp fbp vss 10f
cwfbdn fbn vss 10f
cwdsp dsp vss 20f
cwdsn dsn vss 20f

.ends
