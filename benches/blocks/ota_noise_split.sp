ota baseband noise by device, choppers held in phase 1

* the ota_ac circuit; .noise from 0.5 to 100 hz at the ota input with each
* device's integrated share, which kinetic_lead.noise_split sorts into the
* devices that the chopper moves to 4 khz and those after the demodulation.
* device names are the schematic's, so it runs with --schematic
.include benches/blocks/ota_ac.inc
* noise gain of the input network, which refers the ota's noise to the channel's input
.csparam noise_gain={(cinb+cfbb+cdslb)/cinb}

.control
set num_threads=1
op
echo "noise_gain = $&noise_gain" > noise_gain.txt
noise v(outp,outn) vnoise dec 10 0.5 100 1
setplot noise2
print all > noise_terms.txt
.endc
.end
