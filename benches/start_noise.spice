* ==============================================================================
* start_noise.spice   thermal noise that starts the oscillation from rest
* ==============================================================================
* Included after harness.spice by every deck that starts the QVCO from its
* operating point or its enable edge. Its 10 ps samples are breakpoints of the
* transient, so a deck that starts the oscillation with a burst of its own
* (the model's sensitivity runs) leaves it out and runs in half the steps.

* Thermal current noise of the coil loss, 4kT/Rp with Rp = 230 ohm per node,
* sampled every 10 ps (50 GHz Nyquist band). The step is twice the print step
* so that trrandom never freezes on its first value.

.param rp_node = 230
.param noise_step = 10p
.param inoise = {sqrt(4*1.380649e-23*300/rp_node/(2*noise_step))}

Inoise_ip  0  xdut.ip  dc 0  trrandom(2 {noise_step} 0 {inoise} 0)
Inoise_in  0  xdut.in  dc 0  trrandom(2 {noise_step} 0 {inoise} 0)
Inoise_qp  0  xdut.qp  dc 0  trrandom(2 {noise_step} 0 {inoise} 0)
Inoise_qn  0  xdut.qn  dc 0  trrandom(2 {noise_step} 0 {inoise} 0)
