* controller, co-simulated in Icarus behind XSPICE bridges
.subckt controller clk rst_n run lo1 lo2 force_en force_mode0 force_mode1
+ split0 split1 split2 split3 sel0 sel1 sel2 vss

* the kit's flops are shown working down to 0.8 V, so nothing below 0.7 V reads as high
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(run vss) %vd(lo1 vss) %vd(lo2 vss)
+ %vd(force_en vss) %vd(force_mode0 vss) %vd(force_mode1 vss)]
+ [dclk drst_n drun dlo1 dlo2 dforce_en dmode0 dmode1] inbridge
.model inbridge adc_bridge(in_low=0.7 in_high=0.7 rise_delay=1n fall_delay=1n)

* vectors are listed most significant bit first
acore [dmode1 dmode0 dforce_en dlo2 dlo1 drun drst_n dclk]
+ [dsel2 dsel1 dsel0 dsplit3 dsplit2 dsplit1 dsplit0] core
.model core d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/controller_cosim.vvp"] delay=1n)

* the swdrv cells restore the VOUT level
aoutputs [dsplit0 dsplit1 dsplit2 dsplit3 dsel0 dsel1 dsel2]
+ [%vd(split0 vss) %vd(split1 vss) %vd(split2 vss) %vd(split3 vss)
+ %vd(sel0 vss) %vd(sel1 vss) %vd(sel2 vss)] outbridge
.model outbridge dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1e-15
+ t_rise=3n t_fall=3n)
.ends controller
