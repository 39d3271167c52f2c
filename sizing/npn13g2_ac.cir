* npn13G2 single emitter, small-signal h21, y21 and y22 at set bias points
* ------------------------------------------------------------------------------
* npn13g2_ac.cir    operating point and AC sweep per bias point
* ------------------------------------------------------------------------------

.include models.inc

* Per bias point n, the "a" device is driven by an AC current into the base
* while a 1 MH choke holds the DC base voltage. The "o" device has its base
* held by the DC source and an AC voltage on the collector.
${devices}

.control
op
write npn13g2_op.raw ${op_vectors}
ac dec 20 100meg 100g
write npn13g2_ac.raw ${ac_vectors}
.endc

.end
