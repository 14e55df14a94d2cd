Passive corner half applied in built headers
============================================

A header built from the kit's combined library for ss with res and cap high listed
``rescap/res_high__cap_high.spice`` but kept ``continuous/parameters_res_nom.spice`` and
``continuous/parameters_cap_nom.spice``, where signoff's own header for ss_1v62_m20C lists
``parameters_res_high`` and ``parameters_cap_high``.

Cause. The section's includes were rewritten for the passives in the rescap file names alone. The
MIM capacitance's corner (``sw_cap_mim_ca``, ``sw_cap_mim_dw``) and the resistors' are set in the
continuous parameter files, so such a header ran the units and the wiring estimates at typical.
The CLK-rise sweep at ff_1v98_m20C was built this way.

Fix. ``ngspice.library_section`` rewrites the continuous parameter files with the rescap files
(typical is ``nom`` there) and fails if a section lacks either. The header that the gain trim's
trim point uses lists the same includes as signoff's header of the run's process, checked against
the ss_1v62_m20C run of the model bench. The CLK-rise sweep's page predates the fix.
