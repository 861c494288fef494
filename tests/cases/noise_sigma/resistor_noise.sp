10 kohm resistor into 0.1 pF at 27 C, a one-pole spectrum of known shape for the noise sigma script
vsource in 0 dc 0 ac 1
rseries in out 10k
cload out 0 0.1p
.control
noise v(out) vsource dec 40 1meg 200g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt onoise_spectrum inoise_spectrum
echo "integration_ns = 1"
.endc
.end
