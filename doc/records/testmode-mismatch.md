Made by `make testmode-mismatch`, 2026-12-20.

```
