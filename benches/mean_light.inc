* dc light of vlight microamps, which follows the sink current plus 5 uA up to that value; this
* keeps the tia out of overload while the operating point is searched, and at the operating point
* the light is the set value and the source has no small-signal gain
vlight LIGHT GND dc 10
blight VPD PDA i = min(v(LIGHT)*1e-6, max(-i(vsink), 0) + 5u)
vsink MOUT IN 0
