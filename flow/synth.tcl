# dither_lfsr to sky130_fd_sc_hd cells, for the transistor benches
yosys -import

set liberty $::env(LIBERTY)
set out $::env(OUT)

# cell pin directions for check
read_liberty -lib $liberty
read_slang rtl/dither_lfsr.sv --top dither_lfsr
hierarchy -check -top dither_lfsr
synth -top dither_lfsr -flatten

# the kit's flow keeps probe and power-domain cells out of logic
dfflibmap -liberty $liberty -dont_use *probe* -dont_use *lpflow*
abc -liberty $liberty -dont_use *probe* -dont_use *lpflow*
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# flatten leaves scope markers, which are no cells
delete t:\$scopeinfo
check -assert
tee -o $out.stat.txt stat -liberty $liberty
write_json $out.json
