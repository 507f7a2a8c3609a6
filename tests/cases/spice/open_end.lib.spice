* the file ends inside the section
.lib first
.include models/first.spice
