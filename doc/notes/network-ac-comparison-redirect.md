# Comparisons in let

A line such as `let best = p0*(p0 > p1) + p1*(p1 >= p0)` fails with a syntax error in the .control section.

## Cause

The control language treats `>` as output redirection before it parses the expression.

## Fix

Use the word operators `gt`, `ge`, `lt` and `le` (`let pick = p1 ge p0`).
