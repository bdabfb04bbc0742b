from .cells import main

raise SystemExit(main())
