# Noise budget: the pump's flicker noise gated like white noise

The pump adds noise to vc only in the PFD's reset overlap, when up and dn are both on for about 190 ps of every
20 ns reference cycle. The first budget took the .noise of the pump in that state and scaled the whole density by
the share of the cycle, about 1 %. That is right for thermal noise, but flicker noise changes slowly against the
cycle, so switching it on for a share d of each cycle leaves d times its amplitude at low frequencies, and d squared
in power. With the linear scaling the pump's flicker reached -95 dBc/Hz at 1 kHz and the pump gave 0.48 ps of the
budget at tt. The budget now reads each device's flicker and thermal densities from the .noise summary and gates them
separately (d squared and d), which leaves the pump at 0.09 ps (model bench at tt, extracted ring).
