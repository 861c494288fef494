10 kohm resistor at 27 C, known noise density for the noise sigma script
vsource in 0 dc 0 ac 1
rseries in out 10k
rload out 0 1e15
.control
noise v(out) vsource lin 3 1k 1meg
setplot noise1
let density = inoise_spectrum[1]^2
echo "noise_density_v2hz = $&density"
echo "integration_ns = 1"
.endc
.end
