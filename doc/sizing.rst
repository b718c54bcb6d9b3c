Device sizing tables
====================

Every device in the analog blocks is sized from three tables that
``make tables`` (``python3 -m mbatspc.tables``) sweeps from the ASAP7 BSIM-CMG
models at tt, ss and ff, each corner with its own model file, supply and
temperature. The tables in tables/ were made on 2026-12-21, and the whole run
(six ngspice runs, one at a time) takes about 12 s. They cover nmos and pmos in
rvt, lvt and slvt, with 1, 2, 4 and 8 fins at l = 20n and 40n.

All currents and capacitances are per fin and are magnitudes, so a pmos row reads
the same way as an nmos row. BSIM-CMG scales a device by its fin count, so the
per-fin on and tap currents and cgg are the same for every fin count to four digits,
and we can read any fins row and multiply. The inverter delay is the exception,
because the wire load on each node does not scale.

Tables
------

.. list-table::
   :header-rows: 1

   * - File
     - Bias
     - Columns
   * - tables/gmid.csv
     - \|VDS\| = VDD/2, \|VGS\| swept from 0 to VDD in 2.5 mV steps
     - id_ua_per_fin (five points a decade from 0.01 to 100 µA), gm_id (1/V),
       vgs_v, ft_ghz (gm / 2π cgg of the device alone)
   * - tables/asap7_devices.csv
     - one row at \|VDS\| = VDD/2 and one at \|VDS\| = VDD
     - ioff_na_per_fin (\|VGS\| = 0), current at \|VGS\| = 0.25, 0.35 and 0.45 V
       (the loop's vlo, vmid and vhi), ion_ua_per_fin (\|VGS\| = VDD),
       cgg_off_af_per_fin and cgg_on_af_per_fin (cgg at \|VGS\| = 0 and VDD)
   * - tables/inverter.csv
     - inverter of nmos and pmos of one flavour and fin count, driven by a copy
       of itself and driving four copies, 0.15 fF of wire on every node
     - tphl_ps, tplh_ps and their mean tpd_ps, from VDD/2 to VDD/2

The gm/ID table holds only the current densities that the sweep reaches, so a
high-threshold device at ss has fewer rows at the low end and a long device has
none above its on current. gm is the numerical derivative of the drain current.
It agrees with the model's own gm to 0.1 % (nmos_lvt, 2 fins, tt, at 0.3 and
0.4 V). cgg is the model's own operating-point output (``@N...[cgg]``), and an AC
run of the gate current of one device gave the same value to four digits. Off
currents under about 0.01 nA per fin (rvt and lvt at ff and -40 °C) are at the
resolution of the sweep and should be read as "below 10 pA".

Reading the tables
------------------

Take a pump current source. We want gm/ID = 15 in an lvt nmos at l = 20n. At tt
gmid.csv has these neighbouring rows:

.. code-block:: text

   corner,type,flavour,fins,l_nm,id_ua_per_fin,gm_id,vgs_v,ft_ghz
   tt,nmos,lvt,2,20,3.981,15.969,0.3216,261.6
   tt,nmos,lvt,2,20,6.31,12.358,0.3544,296.6

so the device carries about 4.5 µA per fin at VGS = 0.33 V, and 40 µA takes nine
fins. The same gm/ID gives about 2.5 µA per fin at ss and 7.1 µA at ff.

For a switch or a ring stage we read the currents at the gate voltages themselves.
An rvt nmos at l = 20n and tt has these two rows in asap7_devices.csv:

.. code-block:: text

   corner,type,flavour,fins,l_nm,vds_v,ioff_na_per_fin,i_vgs025_ua_per_fin,i_vgs035_ua_per_fin,i_vgs045_ua_per_fin,ion_ua_per_fin,cgg_off_af_per_fin,cgg_on_af_per_fin
   tt,nmos,rvt,2,20,0.3500,0.008242,0.09194,1.843,8.369,31.86,22.56,58.30
   tt,nmos,rvt,2,20,0.7000,0.0166,0.1124,2.098,9.157,35.87,22.56,57.64

so its on current is 35.9 µA per fin, it gives 1.84 µA per fin at VGS = 0.35 V in
saturation, and each fin loads its driver with 23 to 58 aF of gate capacitance.

For logic and buffers the FO4 delay sets the number of stages. A 2-fin rvt
inverter at l = 20n has these rows in inverter.csv:

.. code-block:: text

   corner,flavour,fins,l_nm,tphl_ps,tplh_ps,tpd_ps
   tt,rvt,2,20,10.66,10.33,10.49
   ss,rvt,2,20,14.76,13.73,14.25
   ff,rvt,2,20,8.07,7.95,8.01

A larger inverter is a little faster because the fixed 0.15 fF of wire matters
less (9.6 ps at 8 fins, 11.7 ps at 1 fin, both at tt), and doubling the length to
40n makes it 1.8 to 1.9 times slower at every corner.

Limits of the tables
--------------------

The tables are DC and small-signal figures of single devices at the nominal
corners. They hold no mismatch (10 mV sigma in every Monte Carlo bench) and no
wire load on the devices themselves, so a block must still be checked in its own
testbench at ss and ff.
