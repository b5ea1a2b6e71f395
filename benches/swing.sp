swing bench: single-ended output swing of every logic cell at 10 GHz into two inputs of its own size and 10 fF
* Each cell has one block: an ideal L1 clock pattern with 15 ps edges, a driver of the cell's own kind,
* the cell under test, a fan-out of two and 10 fF on each output rail. swing_mv is the smallest
* peak-to-peak swing of any output rail over the last two cycles. A new cell adds a block and its rails below.

* Supply and one bias slice for every cell
VCC vcc 0 {vdd}
xbias vcc 0 vb cml_bias
* Start VB's operating point near its value: the bias loop alone can take minutes of gmin stepping.
.nodeset v(vb)=1.45

* cml_buf_1
vbuf_p vcc buf_a pulse(0 0.3 0 15p 15p 35p 100p)
vbuf_n vcc buf_a_n pulse(0.3 0 0 15p 15p 35p 100p)
xbuf_drive buf_a buf_a_n buf_d buf_d_n vcc 0 vb cml_buf_1
xbuf_dut buf_d buf_d_n buf_y buf_y_n vcc 0 vb cml_buf_1
xbuf_load1 buf_y buf_y_n buf_z1 buf_z1_n vcc 0 vb cml_buf_1
xbuf_load2 buf_y buf_y_n buf_z2 buf_z2_n vcc 0 vb cml_buf_1
cbuf_y buf_y 0 10f
cbuf_y_n buf_y_n 0 10f

.control
* Run six cycles from the operating point
tran 0.5p 600p 0 0.5p
let swing_mv = 1e9
set swing_worst = none

* Measure each output rail over the last two cycles
* A mask stands in for meas, which would print each rail's extremes as figures.
let window = time ge 400e-12
foreach rail buf_y buf_y_n
  let rail_high = vecmax(v($rail) * window - 100 * (1 - window))
  let rail_low = vecmin(v($rail) * window + 100 * (1 - window))
  let rail_mv = 1000 * (rail_high - rail_low)
  echo "* $rail swing $&rail_mv mV, high $&rail_high V, low $&rail_low V"
  if rail_mv < swing_mv
    let swing_mv = rail_mv
    set swing_worst = $rail
  end
end

* Figures
echo "swing_mv = $&swing_mv"
echo "* smallest swing: $swing_worst"
.endc
.end
