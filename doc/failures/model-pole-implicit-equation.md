# Model transient stopped on the TIA pole

## What failed

Once the enables were in the model, its run of the two-spot deck stopped at 13.5 ns with
"Timestep too small ... trouble with node n.xdut.nchannel#implicit_equation_3", and no step was
measured. The model from before the enables failed the same way at 299 us, on a light step,
once its split was fitted over 15 px. Operating points and `.ac` were unaffected, and
`.option method=gear` let the transient finish.

## Cause

Each TIA pole was written as ddt(V(copy)) divided by a pole frequency that follows the
photocurrent. OpenVAF turns a ddt with such a factor into an implicit equation, and the
trapezoidal rule rang on it. Any change to the matrix, such as sixteen more pins, was enough to
tip it over.

## Fix

The pole now divides ddt(V(copy)) by the fixed fp0 and multiplies the conductance by fp / fp0,
which gives the same pole at every current and no implicit equation. The same change at the
summer's diode made the model's two-spot sweep 40 % slower (the diode's pole follows its own
state), and that pole has not rung in any run, so it keeps its form. The two-spot deck on the model
now runs to the end at tt, ss_cold and ff_hot with the trapezoidal rule.
