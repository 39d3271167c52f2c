* ------------------------------------------------------------------------------
* models.inc    kit corner libraries and temperature, filled in by rapier.sizing
* ------------------------------------------------------------------------------

.lib ${models}/cornerHBT.lib   ${hbt}
.lib ${models}/cornerMOSlv.lib ${mos}
.lib ${models}/cornerRES.lib   ${res}
.lib ${models}/cornerCAP.lib   ${cap}

.temp ${temperature}
