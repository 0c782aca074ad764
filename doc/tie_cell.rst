Tie cell
========

hv_tiehilo gives tied inputs a HI and a LO output, so that no gate of the
library connects to a rail. A cross-coupled pair drives both outputs: MP
pulls HI to VDD with its gate on LO, and MN pulls LO to VSS with its gate on
HI. A diode-connected NMOS MD on LO makes the state sure from any start.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
   * - HI
     - output
     - VDD
   * - LO
     - output
     - VSS
   * - VDD, VSS
     - supply
     -

.. list-table::
   :header-rows: 1

   * - device
     - type
     - drain, gate, source
     - W/L (um)
   * - MP
     - PMOS
     - HI, LO, VDD
     - 1.00/0.40
   * - MN
     - NMOS
     - LO, HI, VSS
     - 1.00/0.45
   * - MD
     - NMOS
     - LO, LO, VSS
     - 0.30/0.45

The cell is 6 sites wide (2.88 by 6.30 um, 18.144 um2). MD and MN share the
NMOS strip with LO in the middle, and MD's gate column carries LO on up to
MP's gate. LO and HI are pin bars on the Metal2 tracks left and right of
column 3.

Why MD
------

Without MD the pair has only one DC solution too, because LO reaches only
VSS through channels and junctions and HI only VDD. A start with HI low and
LO high then decays only through MN's off current. MD pulls LO below MP's
threshold at once. We started the extracted cell at HI = 0 and LO = VDD
(.ic without uic, then a transient) on 2026-12-21, with MD and with MD
removed from the netlist.

.. list-table::
   :header-rows: 1

   * - corner
     - HI at 90% of VDD, with MD
     - without MD
   * - tt_3p30V_25C
     - 0.14 ns
     - 654 us
   * - ss_3p00V_125C
     - 0.23 ns
     - 7.7 us
   * - ff_3p60V_125C
     - 0.13 ns
     - 0.44 us

MD costs two sites. In the held state its drain, gate and source all sit at
VSS, so it adds no leakage.

Standby
-------

In the held state no channel carries current. MP and MN are on with no
voltage across them, and MD is off with none. The kit's models leave only
gate tunnelling, which lies below ngspice's resolution, so leak_pw of
benches/hv_tiehilo_standby.sp is the solver's residue of about 1e-5 pW.

.. list-table::
   :header-rows: 1

   * - corner
     - leak_pw (pW)
     - HI (V)
     - LO (V)
   * - tt_3p30V_25C
     - 1.43e-5
     - 3.3
     - 0
   * - ss_3p00V_125C
     - 8.78e-6
     - 3.0
     - 0
   * - ff_3p60V_125C
     - 1.29e-5
     - 3.6
     - 0

These come from ``signoff run signoff/hvlib.toml`` on 2026-12-21. In a probe
of the same deck from -40 to 125 C at each process the figure took either
sign within 5e-5 pW. A negative value fails the standby rows, since signoff
refuses a figure that meets a lone maximum only by being negative, so a
change of netlist or solver can fail them without any change in leakage. The
[[bench]] entry declares leak_pw as printed in pW, because signoff otherwise
takes so small a value for one in the wrong unit.

The bench solves the operating point with op, where the other standby
benches use one point of a .dc sweep. At tt_3p30V_25C the .dc point did not
converge through gmin or source stepping, and ngspice's transient fallback
left 65.34 pW, which equals six gmin shunts of 1e-12 S across VDD. op converged at
every corner and at every temperature of that probe. The characteriser also
solves with op, and it refuses any operating point that ngspice reached
through its transient fallback.

The Liberty files carry the same residue as cell_leakage_power. The arcs
check of signoff compares no leakage of hv_tiehilo, because it notes the cell
as having no Liberty arc to simulate.
