* column adc sampling load: kit switch into 2 pF, switch closed while tracking
.subckt adc_load VDD VSS VOUT TRACK
xsw VOUT TRACK hold VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xcs hold VSS cap_cmim w=36.5e-6 l=36.5e-6 m=1
.ends adc_load
