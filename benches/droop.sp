DIOTRA output at 12 mA against 1 mA at 1.62 V
.include $ROOT/cells/diotra.spice

* two copies of the analog core at 1.62 V in the normal mode with code 18 on the ladder
vlow vlow 0 1.62
vtref tref 0 1.2
iload_1ma vout_1ma 0 1m
iload_12ma vout_12ma 0 12m
cload_1ma vout_1ma 0 200p
cload_12ma vout_12ma 0 200p
xload_1ma vlow 0 vout_1ma tref 0 dec_1ma vlow 0 0 vlow 0 vlow 0 diotra_analog
xload_12ma vlow 0 vout_12ma tref 0 dec_12ma vlow 0 0 vlow 0 vlow 0 diotra_analog

* running state
.nodeset v(vout_1ma)=1.2 v(xload_1ma.vref)=0.6 v(xload_1ma.xref.ng)=0.55 v(xload_1ma.xref.pg)=0.75 v(xload_1ma.xref.r)=0.065 v(xload_1ma.xref.a2)=0.71 v(xload_1ma.xref.x2)=0.17 v(xload_1ma.xref.raw)=0.75 v(xload_1ma.xref.s)=0
.nodeset v(vout_12ma)=1.2 v(xload_12ma.vref)=0.6 v(xload_12ma.xref.ng)=0.55 v(xload_12ma.xref.pg)=0.75 v(xload_12ma.xref.r)=0.065 v(xload_12ma.xref.a2)=0.71 v(xload_12ma.xref.x2)=0.17 v(xload_12ma.xref.raw)=0.75 v(xload_12ma.xref.s)=0

.control
op
let droop_12ma_pct = 100*(v(vout_1ma) - v(vout_12ma))/v(vout_1ma)
echo "droop_12ma_pct = $&droop_12ma_pct"
.endc
.end
