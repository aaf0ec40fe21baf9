fagilequad quadrature error under mismatch, schematic
.include spice/fagilequad.spice
.param t_on=2n t_off=42n
.include benches/fixture.spice
.include benches/lo_window.spice
.end
