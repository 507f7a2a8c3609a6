* ---------------------------------------------------------------------------
* no_loads.spice : no added load, the sign-off runs' include
* ---------------------------------------------------------------------------
