fagilequad band change while oscillating, read after the new band has settled
.include spice/fagilequad.spice
.param t_on=2n t_off=32n
.include benches/fixture.spice

* after the fixture, whose default keeps the band pin still
.param t_band=40n

.include benches/lo_window.spice
.end
