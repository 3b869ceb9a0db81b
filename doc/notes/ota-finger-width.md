# Finger width of the kit's MOS models

With the kit's sg13_lv_pmos model, the drain current per micrometre of width falls once a single finger is wider than about 15 um. At tt, with 0.55 V of gate drive and L = 0.5 um, a 10 um finger carries 3.0 uA/um, a 20 um finger 2.1 uA/um and a 30 um finger 0.6 uA/um. In strong inversion the loss is smaller but still present (29 uA/um at 10 um, 16 uA/um at 30 um). The NMOS model shows no such drop.

The first OTA had PMOS fingers of 10.5 um to 15 um (tail, input pair, second-stage load), and a load drawn as 168 um in six fingers carried a third of the current that its ratio to the bias diode promised.

Every device in the ota, core_a and bias cells now has fingers of at most 10 um. The schematic generator raises the finger count where a width needs it, so you can change a width without checking ng by hand. Keep to the same rule for any new device, NMOS included, so that a copy and its reference have similar finger widths.

The currents above come from stand-alone DC sweeps of single devices with the kit's tt models, which are not kept.
