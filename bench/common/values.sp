* =============================================================================
* values.sp    Sensor values, array units and trim code at the corner
* =============================================================================

* sensor C(x) = C0 (1 - alpha x) / (1 - x)
.param c0     = 2p
.param alpha  = 0.64
.func  csense(x) {c0*(1 - alpha*x)/(1 - x)}
.param cs1    = {c0}
.param cs2    = {c0*(1-alpha*0.5)/(1-0.5)}
.param cs3    = {c0*(1-alpha*0.75)/(1-0.75)}

* array units from the kit's area and perimeter terms at this corner, plus
* the capacitance that the drawn array adds between the plates of each unit
* (extracted integrator: 2.1 fF a Cr unit, 2.6 fF a Cc unit, 2.0 fF a Ci unit,
* 1.7 fF a Calpha unit, 0.6 fF a trim unit)
.param ckit   = {cap_carea*16.24*16.24 + 40e-18*4*16.24}
.param cunit  = {ckit + 2.1f}
.param ccunit = {ckit + 2.6f}
.param ciunit = {ckit + 2.0f}
.param caunit = {ckit + 1.7f}
.param ctrim  = {cap_carea*2.53*2.53 + 40e-18*4*2.53 + 0.6f}
.param cref   = {6*cunit}
.param cint   = {24*ciunit}

* trim code that leaves 12 fF of zero residue
.param code   = {max(0, min(63, floor((c0 - 12f - 4*ccunit)/ctrim + 0.5)))}
.param ccomp  = {4*ccunit + code*ctrim}
.param bit0   = {code - 2*floor(code/2)}
.param bit1   = {floor(code/2) - 2*floor(code/4)}
.param bit2   = {floor(code/4) - 2*floor(code/8)}
.param bit3   = {floor(code/8) - 2*floor(code/16)}
.param bit4   = {floor(code/16) - 2*floor(code/32)}
.param bit5   = {floor(code/32) - 2*floor(code/64)}

* Calpha trim code that sets g Calpha = alpha C0 with g = CH/CHb = 1.2
.param codea  = {max(0, min(63, floor((alpha*c0/1.2 - 2*caunit)/ctrim + 0.5)))}
.param calpha = {2*caunit + codea*ctrim}
.param abit0  = {codea - 2*floor(codea/2)}
.param abit1  = {floor(codea/2) - 2*floor(codea/4)}
.param abit2  = {floor(codea/4) - 2*floor(codea/8)}
.param abit3  = {floor(codea/8) - 2*floor(codea/16)}
.param abit4  = {floor(codea/16) - 2*floor(codea/32)}
.param abit5  = {floor(codea/32) - 2*floor(codea/64)}
