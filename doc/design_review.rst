Design review: cases from the second review of the plan
=======================================================

Cases from issue 7 that held for the plan, in the project's words. Each names
where its rule now stands.

Case 1: the consistency row passed an error of one sign
-------------------------------------------------------

The plan's consistency bench printed the signed rate difference of the whole
pixel against the front end, and the row ``rate_consistency`` has only a
maximum of 2 %. A pixel 9 % slower than its front end (10 % more capacitance
on PD) prints -9.1 and would meet the maximum. ``signoff`` refuses a figure
that meets a lone maximum only by being negative, but the bench must not lean
on that: it prints the absolute difference over the front end's rate,
``|f_pixel - f_frontend| / f_frontend x 100``, and its tests run it with the
pixel just over 2 % slower and just over 2 % faster. The bench is not built
yet (architecture section 13, step 4); the rule stands in ``signoff/pending``
as ``brief:row:rate_consistency``.
