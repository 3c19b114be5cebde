# pd: single-transistor flag set loaded the reset path

A version of the flag set used one NMOS with its gate on up_inner and its source on dn_inner, which conducts only while UP is alone.
While both outputs were high it conducted backwards from dn_inner into the set flag node and its keeper, and in the sweep with REF 200 ps ahead the UP pulse grew from about 360 ps to 448 ps and DN from 175 ps to 249 ps.
The current drawn from dn_inner slowed the input of the reset request.
The set now uses two series NMOS, on up_inner and on DNB, which never conduct backwards.
