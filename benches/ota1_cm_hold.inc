* The outputs are held at or a few mV above the common mode that the converter's CMFB leaves
* on x1 at each corner (15, 9, 6.5 and 27 mV at tt, ss_hot, ss_cold and ff_hot in the converter
* bench), since the PMOS cascodes lose headroom as it rises: 0.2 dB of gain over the swing a mV
* at ss_hot.
bcm cmhold 0 v = 0.5 * v(outp) + 0.5 * v(outn) + v(xota.nref) - v(vcm)
+ - ({vdd} > 1.26 ? 27m : {vdd} > 1.17 ? 15m : temper > 35 ? 9m : 6.5m)
lcm cmhold xota.cmfb 1e16
