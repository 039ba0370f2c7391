* Spiral figures from the lumped network, DRIVE drive, Rs taken at RS_FREQUENCY
.include MODEL
.include NETLIST
XDUT la lb 0 CELL
DRIVE_LINES

.control
set num_threads=1
ac dec 200 1e8 5e11
let f = real(frequency)
let z = v(la) - v(lb)
let l = imag(z) / (2 * pi * f)
let q = imag(z) / real(z)
meas ac l_100m find l at=1e8
meas ac q_at find q at=FIGURE_FREQUENCY
meas ac srf when q=0 cross=1

* Peak of Q below self-resonance
let below = q * (f lt srf)
let peak = vecmax(below)
let index = 0
let found = 0
while index < length(q)
  if below[index] = peak
    let found = index
  end
  let index = index + 1
end
let f_peak = f[found]
let l_100m_nh = l_100m * 1e9

echo "figure l_100m_nh $&l_100m_nh"
echo "figure q_at $&q_at"
echo "figure srf_hz $&srf"
echo "figure q_peak $&peak"
echo "figure f_peak_hz $&f_peak"
quit
.endc
.end
