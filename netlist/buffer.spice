* output buffer: pmos source followers, wells tied to their sources
* 80 uA each from the untrimmed bias, 1 pF across the outputs

.subckt locsine_buffer inp inn outp outn vbpb vdd vss

* current sources, 16 fingers of the 5 uA diode in the bias; a low current density keeps them
* saturated at the 1.14 V corners
xmsp outp vbpb vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
xmsn outn vbpb vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u

* followers, wide for a small vsg under the sources and a low noise
xmfp vss inp outp outp sg13_lv_pmos w=90u l=0.2u ng=18 as=18.6p ad=17.1p ps=107.44u pd=96.84u
xmfn vss inn outn outn sg13_lv_pmos w=90u l=0.2u ng=18 as=18.6p ad=17.1p ps=107.44u pd=96.84u

.ends locsine_buffer
