Thermal noise of the model
==========================

The real-number model adds the converter's thermal noise as one Gaussian draw a stage-1 sample,
referred to the input and taken from a fixed seed. The figure is an estimate. It is made at the
model bench's own corner from the kT/C noise of Cs1 and a .noise analysis of the integrator-1
network in its integrating phase (the extracted core with Cs1 and Cf1, the φ2 top-plate switches,
the DAC held by 300 Ω and the stage-2 and comparator load). No transient noise simulation of the
converter feeds it.

Referral
--------

Cs1 samples the input in φ1 with kT/C noise on both sides. In φ2 the virtual-ground node, Cs1's top
plate and Cf1 hold their charge together, so when the top-plate switch opens at the end of φ2, Cf1
keeps the charge -Cs1 (vtop - vbottom) of that instant's noise. The rest of the φ2 output noise
(the OTA's noise across its own gate and Cf1) leaves with the phase and is not carried into the next
sample. The input enters as the charge Cs1 u, so one sample's input-referred noise is

.. math::

   u_n^2 = \frac{2kT}{C_{s1}} + v_{cs}^2

where v_cs is the differential noise across Cs1 at the end of φ2, integrated from 10 kHz to 10 GHz.
Earlier versions of the model divided the whole φ2 output noise of V1 by a1 instead, which counts
noise that leaves with the phase and overstates the figure about three times at tt.

.. list-table:: Noise of one sample, input-referred, estimate
   :header-rows: 1

   * - Corner
     - kT/C of Cs1
     - φ2 output noise at V1
     - φ2 noise across Cs1
     - Output referral (earlier)
     - Stored-charge referral (model)
   * - tt
     - 198 µV
     - 417 µV
     - 184 µV
     - 857 µV
     - 270 µV
   * - ss_cold
     - 170 µV
     - 342 µV
     - 162 µV
     - 705 µV
     - 235 µV

The decimator's triangular weighting reduces the sample noise about 3.6 times, to about 76 µV at
tt, against 1.1 mV rms of quantization noise.

Transient check
---------------

The referral was checked once with a seeded transient of integrator 1, run by hand as
``tclsh model/noise_check.tcl RUNFOLDER OUTFOLDER`` on the header and cells of a model bench's run
folder at tt. The deck is that of the input-path bench (integrator 1 with its real switches, Cs2
and the comparators as load) with u = 0 and d1 = 0 in every cycle. trnoise cannot be seeded, so a
trrandom source holds a new Gaussian value every 0.1 ns in series with the positive pair gate,
where the .noise analysis refers its input (24.3 nV/√Hz at 10 MHz). The source is ten times that
density, so that the simulator's tolerances stay far below it, and every figure below is scaled
back. The seed is the header's (1). 120 integrations follow the reset.

Held charge makes V1 a random walk. The variance of the change of V1 over L cycles was fitted as
L (a1 u_n)² plus a constant for lags of 1 to 8, which separates the persistent noise from the part
that leaves with each phase.

.. list-table:: Seeded transient at tt, gate source only, input-referred
   :header-rows: 1

   * - Figure
     - Value
   * - persistent noise a sample, from the random walk of V1
     - 776 µV
   * - noise across Cs1 at the end of φ2, sampled in the same run
     - 812 µV
   * - noise of V1 at the end of φ2 that does not persist
     - 755 µV
   * - whole noise of V1 at the end of φ2, divided by a1
     - 1698 µV

The random walk agrees with the stored-charge referral of the same run within 5 %, while the output
referral overstates it 2.2 times. With 120 cycles the fitted walk has an uncertainty of about 20 %.
The source is white up to several GHz, whereas the devices' noise referred to the gate is not, so
the transient's absolute figures are larger than those of .noise. The check therefore judges only
which part of the φ2 noise persists, and .noise supplies its size.
