Stretch packets at 14 mV
========================

The stretch rows decode_14mv_0110, _0111 and _1110 ask for decoding from 14 mV peak induced at
every corner. Their benches run outside CI, because CI is over its time budget, by ``make
stretch``, which runs ``benches/stretch.toml`` with the same cells, the drawn core extracted and
the same packet body on gear steps as the receiver's configuration. Every figure below comes
from one ``make stretch`` run on commit 64cf6d8 (nine runs side by side on the 8-core machine,
about 15 minutes each), on the extracted core. None comes from the model.

.. list-table::
   :header-rows: 1

   * - Packet
     - Corner
     - Code
     - det falling edges
     - Register at the end
     - Register errors
     - wake
     - Decode margin, us
     - E, us
     - det low in a gap, us
   * - 0110
     - tt
     - 15
     - 8
     - 10010110
     - 0
     - 1
     - 0.93
     - 0.31
     - 0.64
   * - 0110
     - ss_cold
     - 14
     - 8
     - 10010110
     - 0
     - 1
     - 1.24
     - -0.05
     - 0.86
   * - 0110
     - ff_hot
     - 19
     - 8
     - 10010110
     - 0
     - 1
     - 1.03
     - -0.05
     - 0.90
   * - 0111
     - tt
     - 15
     - 8
     - 10010111
     - 0
     - 0
     - 0.95
     - 0.32
     - 0.64
   * - 0111
     - ss_cold
     - 14
     - 8
     - 10010111
     - 0
     - 0
     - 1.24
     - -0.02
     - 0.86
   * - 0111
     - ff_hot
     - 19
     - 8
     - 10010111
     - 0
     - 0
     - 1.03
     - -0.02
     - 0.90
   * - 1110
     - tt
     - 15
     - 8
     - 10011110
     - 0
     - 0
     - 0.92
     - 0.32
     - 0.62
   * - 1110
     - ss_cold
     - 14
     - 8
     - 10011110
     - 0
     - 0
     - 1.24
     - -0.02
     - 0.86
   * - 1110
     - ff_hot
     - 19
     - 8
     - 10011110
     - 0
     - 0
     - 1.07
     - -0.03
     - 0.90

All three stretch rows are met at every corner in this run, with exactly eight det falling edges
and the register equal to the packet after every shift. Note that the margins at 14 mV are
larger than at 20 mV (0.17 to 1.18 us in the CI run of the same commit), because det_p peaks
lower and falls to the trimmed threshold sooner, so E is shorter. This is the amplitude
dependence that the input-range work addresses.

The earlier miss of decode_14mv_0110 at ff_hot (CI run of commit 7370d8b) came from the
trapezoidal steps of that time, on which the register lost two ones between the fourth and fifth
shifts (design failure notes).
