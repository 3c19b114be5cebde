# pd: flags from the UP pulse width could not resolve 100 ps

EARLY was first set by a PMOS whose gate followed UPB through an RC delay, so a long UP pulse set it.
With a 60 kOhm tap EARLY never rose even for REF 300 ps ahead, and with a 30 kOhm tap the delayed node fell to 1.06 V during a minimum-width pulse, so EARLY stayed set in every later window.
An RC decay with a transistor threshold cannot separate the 190 ps minimum pulse from a 270 ps pulse.
The flag now counts only the time UP is high while DN is low, through two series NMOS on a 5 fF MIM capacitor, and it is cleared when the window opens.
