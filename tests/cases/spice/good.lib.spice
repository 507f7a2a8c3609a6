* two sections, the second calls a parameter file by a relative path
.lib first
.param corner_factor=1
.include models/first.spice
.endl first

.lib second
.param corner_factor=2
.include "models/second.spice"
.endl second
