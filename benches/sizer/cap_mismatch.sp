* ---------------------------------------------------------------------------
* cap_mismatch.sp   capacitor pairs under the kit's mismatch models
* ---------------------------------------------------------------------------
* The sizer puts a title, the model header with mismatch on and a fixed
* seed, and the capacitor lines ahead of this part. Each capacitor runs
* from node a to its own 0 V source VS_k_p_s (size k, pair p, side a or
* b), so the AC current of that source at 1 MHz gives the capacitance of
* one instance. The capacitor lines set these vectors by .csparam.
*
*   sizes      count of sizes
*   pairs      pairs of each size
*   w_k l_k    drawn width and length of size k in um
*
* A missing source prints nothing rather than an error, so the sizer
* requires every capacitance c_k_p_s in the log.
* ---------------------------------------------------------------------------

VA  a  0  dc 0 ac 1

.control
set noaskquit
set num_threads=1
set numdgt = 10
ac lin 1 1e6 1e6

* plan of the run
print sizes
print pairs

* capacitance of every instance
let size = 1
while size <= sizes
  set width  = w_{$&size}
  set length = l_{$&size}
  print $width
  print $length
  let pair = 1
  while pair <= pairs
    foreach side a b
      set name = c_{$&size}_{$&pair}_$side
      let $name = imag(i(vs_{$&size}_{$&pair}_$side)) / (2 * pi * 1e6)
      print $name
    end
    let pair = pair + 1
  end
  let size = size + 1
end
.endc

.end
