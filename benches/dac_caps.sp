ht_cdac bit capacitances

* supplies
Vvdd vdd 0 {vdd}
Vvref vref 0 {vref}

* bit inputs at rest
Vrest rest 0 0

* plates held at the common mode
Vtopp top_p 0 {vcm}
Vtopn top_n 0 {vcm}

Xdac top_p top_n rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest vref vdd 0 ht_cdac

.control
set num_threads=1
op

* read every bit half from its MIM instance
foreach side p n
  foreach half r s
    foreach bit 8 7 6 5 4 3 2 1 0
      let cap = @c.xdac.xc{$side}{$half}{$bit}.c1[capacitance] * 1e15
      echo "cap_{$side}{$half}{$bit}_ff = $&cap"
    end
  end
end
.endc
.end
