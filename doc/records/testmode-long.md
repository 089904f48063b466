Made by `make testmode-long`, 2026-12-20.

```
