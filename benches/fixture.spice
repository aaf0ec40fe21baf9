* supply, pin drivers and mixer loads around the whole circuit
* the deck sets t_on and t_off, the start pulse; iref rises with start
* unless iref_lead moves it earlier, and steps by iref_step at t_iref_step

.param vtune_step=0 t_step=1 iref_rest=0 iref_on=100u iref_lead=0 iref_rise=100p t_band=1
.param iref_step=0 t_iref_step=1

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vground vss 0 0
vdrive drive 0 {vdd}

iref vdd iref pwl(0 {iref_rest} {t_on - iref_lead} {iref_rest} {t_on - iref_lead + iref_rise} {iref_on})
iref_change vdd iref pwl(0 0 {t_iref_step} 0 {t_iref_step + 1n} {iref_step})

vtune_source tune_source 0 pwl(0 {vtune} {t_step} {vtune} {t_step + 1n} {vtune + vtune_step})
rtune tune_source vtune 1k

vband_source band_drive 0 pwl(0 {band * vdd} {t_band} {band * vdd} {t_band + 100p} {(1 - band) * vdd})
xband_first band_bar band_drive drive vss sg13g2_inv_1
xband_second band band_bar drive vss sg13g2_inv_1

vstart_source start_drive 0 pwl(0 0 {t_on} 0 {t_on + 100p} {vdd} {t_off} {vdd} {t_off + 100p} 0)
xstart_first start_bar start_drive drive vss sg13g2_inv_1
xstart_second start start_bar drive vss sg13g2_inv_1

xdut vdd vss iref vtune band start lo_ip lo_in lo_qp lo_qn fagilequad

cload_ip lo_ip vss 100f
cload_in lo_in vss 100f
cload_qp lo_qp vss 100f
cload_qn lo_qn vss 100f
