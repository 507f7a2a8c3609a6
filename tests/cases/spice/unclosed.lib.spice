* the first section runs into the second
.lib first
.include models/first.spice

.lib second
.include models/second.spice
.endl second
