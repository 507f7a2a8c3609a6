* a card that the section reader does not know
.lib first
.include models/first.spice
.model stray nmos level=1
.endl first
