fagilequad LO swing, quadrature, frequency and power at the mixer loads
.include spice/fagilequad.spice
.param t_on=2n t_off=42n
.include benches/fixture.spice
.include benches/lo_window.spice
.end
