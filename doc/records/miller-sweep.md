Made by `make miller-sweep`, 2026-12-20.

```
