BRUMA feedback divider ratio at 1.40 V

* VOUT is held at its regulated 1.40 V at every corner, as the divider has no supply
VVOUT vouts 0 1.4
RVOUT vouts vout 10
XFB vout 0 fb bruma_fb

.control
save v(vout) v(fb)
op
let ratio_err_pct = abs(v(fb) / v(vout) - 0.5) / 0.5 * 100
print ratio_err_pct
.endc
.end
