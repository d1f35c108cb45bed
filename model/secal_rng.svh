// SECAL model: seeded random numbers, included inside a module (each module
// keeps its own state, rng_s). splitmix64 update; uniform on (0,1) from the top
// 53 bits; Gaussian by Box-Muller. The same seed gives the same sequence in
// Icarus and Verilator, so a run is repeated by its seed alone.
longint unsigned rng_s = 64'd1;

function automatic longint unsigned rng_next();
  longint unsigned z;
  rng_s = rng_s + 64'h9E3779B97F4A7C15;
  z = rng_s;
  z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
  z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
  return z ^ (z >> 31);
endfunction

// Uniform on (0,1), never 0 (the log in rng_gauss needs u > 0).
function automatic real rng_uniform();
  longint unsigned z;
  z = rng_next();
  return (real'(z >> 11) + 0.5) / 9007199254740992.0;   // 2^53
endfunction

// Standard normal (one of the Box-Muller pair).
function automatic real rng_gauss();
  real u1, u2;
  u1 = rng_uniform();
  u2 = rng_uniform();
  return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
endfunction
