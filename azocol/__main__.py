from azocol.cli import main

raise SystemExit(main())
